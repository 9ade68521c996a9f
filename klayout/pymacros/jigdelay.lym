<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>jigdelay primitive PCells for sg13g2</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# The project root lies two folders above this macro. The path is resolved
# first, so a klayout folder reached through a link still finds the project.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.realpath(__file__)))))

from jigdelay import klayout_library

klayout_library.register()
</text>
</klayout-macro>
