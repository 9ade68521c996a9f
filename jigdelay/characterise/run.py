# ==============================================================================
# run.py                 ngspice jobs of the characterisation
# ==============================================================================

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import arcs, deck, measure
from .liberty import Result


@dataclass(frozen=True)
class Job:
    spec: arcs.CellSpec
    arcs: tuple                 # the arcs of one transient, or () for the leakage and quiet-input runs
    corner: object
    quiet: str = ""             # an input that switches in no arc

    @property
    def name(self):
        if self.arcs:
            return arcs.transient_name(self.arcs)
        return f"input_{self.quiet}" if self.quiet else "leakage"

    @property
    def key(self):
        return self.spec.name, self.name, self.corner.name

    @property
    def where(self):
        if self.arcs:
            return measure.where(self.spec.name, self.arcs, self.corner)
        return f"cell {self.spec.name}, arc {self.name}, corner {self.corner.name}"


def jobs(specs, corners):
    for corner in corners:
        for spec in specs:
            for transient in spec.transients:
                yield Job(spec, transient, corner)
            for pin in spec.quiet:
                yield Job(spec, (), corner, pin)
            yield Job(spec, (), corner)


def ngspice(job, netlist, runs, grid=None):
    """Run one job's deck in its own folder and return what ngspice printed."""
    folder = Path(runs) / job.corner.name / job.spec.name / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise measure.MeasurementError(f"{job.where}: PDK_ROOT is not set")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    if job.arcs:
        text = deck.arc_deck(job.spec, job.arcs, job.corner, netlist, grid)
    elif job.quiet:
        text = deck.quiet_deck(job.spec, job.quiet, job.corner, netlist)
    else:
        text = deck.leakage_deck(job.spec, job.corner, netlist)
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, check=False)
    except OSError as error:
        raise measure.MeasurementError(f"{job.where}: ngspice cannot run: {error}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasurementError(f"{job.where}: ngspice exited with {done.returncode}; see {folder}/run.log")
    return done.stdout + done.stderr


def evaluate(job, output, grid, rest_watts):
    """{arc: tables} of a transient, tables of a quiet-input job, or leakage powers of a leakage job."""
    if job.arcs:
        # Every measure is checked by the tables, so an output left unsettled
        # is named before the measures that it made fail.
        values = measure.read_values(output, (), len(grid), job.where)
        tables = measure.arc_tables(values, grid, job.corner, job.spec.name, job.arcs, rest_watts)
    elif job.quiet:
        grid = deck.quiet_points(job.spec, job.quiet)
        values = measure.read_values(output, ("start",) + deck.QUIET_MEASURES, len(grid), job.where)
        tables = measure.quiet_tables(values, grid, job.corner, rest_watts, job.where)
    else:
        values = measure.read_values(output, ("leak",), len(job.spec.states()), job.where)
        tables = measure.leakage(values, job.spec.states(), job.where)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise measure.MeasurementError(f"{job.where}: ngspice reported '{errors[0]}'")
    return tables


def area_um2(gds, name):
    import klayout.db as db

    from ..views import lef

    layout, cell, index = lef.read(gds, name)
    boundary = db.Region(cell.begin_shapes_rec(index["boundary"])).bbox()
    if boundary.empty():
        raise ValueError(f"{gds}: {name} has no prBoundary")
    return round(boundary.width() * boundary.height() * layout.dbu ** 2, 6)


def characterise(specs, corners, extracted, gds, runs, workers):
    """{corner name: [Result]} from one ngspice process per cell, transient and corner."""
    netlists = {}
    for spec in specs:
        netlists[spec.name] = Path(extracted) / f"{spec.name}.spice"
        if not netlists[spec.name].is_file():
            raise measure.MeasurementError(f"cell {spec.name}: no extracted netlist {netlists[spec.name]}")
    todo = list(jobs(specs, corners))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(lambda job: ngspice(job, netlists[job.spec.name], runs), todo))

    done = {job.key: output for job, output in zip(todo, outputs)}
    areas = {spec.name: area_um2(Path(gds) / f"{spec.name}.gds", spec.name) for spec in specs}
    results = {}
    for corner in corners:
        for spec in specs:
            leakage_job = Job(spec, (), corner)
            powers = evaluate(leakage_job, done[leakage_job.key], None, 0.0)
            result = Result(spec, areas[spec.name], leakage=powers)
            rest_watts = sum(powers) / len(powers) * 1e-12
            for transient in spec.transients:
                job = Job(spec, transient, corner)
                result.arcs.update(evaluate(job, done[job.key], deck.points(spec), rest_watts))
            for pin in spec.quiet:
                job = Job(spec, (), corner, pin)
                result.quiet[pin] = evaluate(job, done[job.key], None, rest_watts)
            results.setdefault(corner.name, []).append(result)
    return results
