"""Block runs on the platform"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from edtrak import platform, rules

ROOT = Path(__file__).resolve().parent.parent
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
KEYS = ("lib", "cells", "required")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\"()\s]+)\"?\s*\)", re.M)
RUNNING = re.compile(r"^Running (\S+)\.tcl, stage (\S+)$")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)


class BlockError(Exception):
    """A block that cannot be run or handed on."""


@dataclass
class CellList:
    """A block's Liberty file, the cells that it may use and the cells that it must contain."""

    path: Path
    lib: str
    cells: list
    required: list


def read_cells(path):
    """Read a block's cells file, refusing a missing, unknown, repeated or empty entry."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, equals, value = text.partition("=")
        key = key.strip()
        if not equals or not key:
            raise BlockError(f"{path}:{number}: expected KEY = VALUE, found {text!r}")
        if key not in KEYS:
            raise BlockError(f"{path}:{number}: unknown key {key!r} (known: {', '.join(KEYS)})")
        if key in values:
            raise BlockError(f"{path}:{number}: {key} is given twice")
        values[key] = value.split()

    # Check the Liberty file and both lists
    if len(values.get("lib", [])) != 1:
        raise BlockError(f"{path}: lib must name one Liberty file")
    cells = values.get("cells", [])
    required = values.get("required", [])
    if not cells:
        raise BlockError(f"{path}: cells lists no cell")
    for name in cells + required:
        if not NAME.match(name):
            raise BlockError(f"{path}: {name!r} is not a cell name")
    for key, names in (("cells", cells), ("required", required)):
        repeated = sorted(name for name, count in Counter(names).items() if count > 1)
        if repeated:
            raise BlockError(f"{path}: {key} lists {', '.join(repeated)} twice")
    outside = [name for name in required if name not in cells]
    if outside:
        raise BlockError(f"{path}: required names {', '.join(outside)}, which cells does not list")
    return CellList(path, values["lib"][0], cells, required)


def liberty_cells(path):
    """The cell names of a Liberty file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no {path}, characterise the cells first")
    names = LIBERTY_CELL.findall(path.read_text())
    if not names:
        raise BlockError(f"{path} holds no cell")
    return names


def flow_cells(table=None):
    """The tap and fill cells that the platform places in every block."""
    table = table or rules.load()
    library = table.template.library
    return [f"{library}__tap_1"] + [f"{library}__fill_{sites}" for sites in table.fill.sites]


@dataclass
class Plan:
    """What synthesis and the flow are told about a block's cells."""

    dont_use: list
    synth_cells: list
    synth_required: list


def plan(cell_list, library, placed_by_flow):
    """Split a cell list into the flow's dont-use cells and the cells that synthesis may and must place."""
    unknown = [name for name in cell_list.cells if name not in library and name not in placed_by_flow]
    if unknown:
        raise BlockError(f"{cell_list.path}: {', '.join(unknown)} is neither in the Liberty file "
                         "nor a tap or fill cell of the platform")
    missing = [name for name in placed_by_flow if name not in cell_list.cells]
    if missing:
        raise BlockError(f"{cell_list.path}: the flow places {', '.join(missing)}, so cells must list it")
    return Plan(dont_use=[name for name in library if name not in cell_list.cells],
                synth_cells=[name for name in cell_list.cells if name in library],
                synth_required=[name for name in cell_list.required if name in library])


def stage_of(step):
    """The flow stage of one step, from the number that starts its log's name."""
    match = re.match(r"^(\d)_", step)
    if not match or not 1 <= int(match.group(1)) <= len(STAGES):
        raise BlockError(f"flow step {step!r} belongs to no stage")
    return STAGES[int(match.group(1)) - 1]


def elapsed(text, path):
    """The seconds of the one Elapsed line of a step's log."""
    found = ELAPSED.findall(text)
    if len(found) != 1:
        raise BlockError(f"{path} has {len(found)} Elapsed time lines, not one")
    hours, minutes, seconds = found[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def stage_times(log_dir):
    """The seconds of every stage, summed over its steps' logs, and the steps of each stage."""
    log_dir = Path(log_dir)
    logs = sorted(path for path in log_dir.glob("*.log") if not path.name.endswith(".tmp.log"))
    if not logs:
        raise BlockError(f"no flow logs in {log_dir}")
    times, steps = {}, {}
    for path in logs:
        stage = stage_of(path.stem)
        times[stage] = times.get(stage, 0.0) + elapsed(path.read_text(errors="replace"), path)
        steps.setdefault(stage, []).append(path.stem)
    return times, steps


def step_runs(lines):
    """How often the flow started each OpenROAD step, from its output."""
    runs = Counter()
    for line in lines:
        match = RUNNING.match(line.strip())
        if match:
            runs[match.group(2)] += 1
    return runs


def placed_cells(def_path):
    """Instance count of every master in a DEF's COMPONENTS."""
    text = Path(def_path).read_text()
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise BlockError(f"{def_path} has no COMPONENTS section")
    masters = Counter(re.findall(r"^\s*- \S+ (\S+)", section.group(2), re.M))
    if sum(masters.values()) != int(section.group(1)):
        raise BlockError(f"{def_path}: COMPONENTS says {section.group(1)} and lists {sum(masters.values())}")
    return masters


def say(text):
    print(f"block: {text}", flush=True)


class Run:
    """One run of a block through synthesis and the flow."""

    def __init__(self, name, root, build, lef_dir, gds_dir, lib, through, flow_home, cores, yosys="yosys"):
        self.name = name
        self.root = Path(root).resolve()
        self.build = Path(build).resolve()
        self.lef_dir = Path(lef_dir).resolve()
        self.gds_dir = Path(gds_dir).resolve()
        self.lib_override = Path(lib).resolve() if lib else None
        self.through = through
        self.flow_home = Path(flow_home).resolve()
        self.cores = cores
        self.yosys = yosys
        self.design = self.root / "blocks" / name
        self.top = f"edtrak_{name}"
        self.out = self.build / "block"
        self.work = self.out / name
        self.logs = self.out / "logs" / name
        self.flow_logs = self.work / "logs" / "edtrak" / name / "base"
        self.results = self.work / "results" / "edtrak" / name / "base"
        self.netlist = self.out / f"{self.top}.v"
        self.merged_lef = self.build / "platform" / f"{name}.lef"

    def prepare(self):
        """Read the cell list and check every view that the run will read."""
        for path in (self.design / "config.mk", self.design / "synth.tcl"):
            if not path.is_file():
                raise BlockError(f"no {path}")
        self.cell_list = read_cells(self.design / "cells")
        self.lib = self.lib_override or self.root / self.cell_list.lib
        self.plan = plan(self.cell_list, liberty_cells(self.lib), flow_cells())
        say(f"{len(self.cell_list.cells)} cells that the flow may use, "
            f"{len(self.cell_list.required)} that the block must contain, Liberty {self.lib}")
        self.lefs = [self.lef_dir / f"{cell}.lef" for cell in self.cell_list.cells]
        for path in [self.lef_dir / f"{rules.load().template.site}.lef"] + self.lefs:
            if not path.is_file():
                raise BlockError(f"no {path}, build the cells first")

        # GDS is read only by the merge at the end of the flow
        self.gds = [self.gds_dir / f"{cell}.gds" for cell in self.cell_list.cells]
        if self.through == "finish":
            for path in self.gds:
                if not path.is_file():
                    raise BlockError(f"no {path}, build the cells first")

    def clear(self):
        """Remove the last run, so that a failed step leaves nothing routed behind."""
        for path in (self.work, self.logs):
            shutil.rmtree(path, ignore_errors=True)
        for suffix in (".odb", ".gds"):
            (self.out / f"{self.top}{suffix}").unlink(missing_ok=True)
        self.logs.mkdir(parents=True)
        self.work.mkdir(parents=True)

    def merge_lef(self):
        sites, macros = platform.merge_lef([self.lef_dir / f"{rules.load().template.site}.lef"] + self.lefs,
                                           self.merged_lef)
        say(f"{self.merged_lef} has {sites} site and {macros} cells")

    def synthesise(self):
        """Synthesise with the block's own script, which checks the cells and proves the netlist."""
        say("synthesis")
        start = time.monotonic()
        env = dict(os.environ, BLOCK_LIB=str(self.lib), BLOCK_NETLIST=str(self.netlist),
                   BLOCK_CELLS=" ".join(self.plan.synth_cells), BLOCK_DONT_USE=" ".join(self.plan.dont_use),
                   BLOCK_REQUIRED=" ".join(self.plan.synth_required))
        log = self.logs / "synthesis.log"
        with open(log, "w") as stream:
            result = subprocess.run([self.yosys, "-c", str(self.design / "synth.tcl")], cwd=self.root, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BlockError(f"step synthesis failed, log {log}")
        say(f"synthesis took {time.monotonic() - start:.1f} s")

    def make_command(self):
        return ["make", "--no-print-directory", "-f", str(self.flow_home / "Makefile"),
                f"DESIGN_CONFIG={self.design / 'config.mk'}", f"WORK_HOME={self.work}",
                f"FLOW_HOME={self.flow_home}", f"NUM_CORES={self.cores}", f"EDTRAK_LIB={self.lib}",
                f"EDTRAK_LEF={self.merged_lef}", f"EDTRAK_GDS={' '.join(str(path) for path in self.gds)}",
                f"SYNTH_NETLIST_FILES={self.netlist}", f"DONT_USE_CELLS={' '.join(self.plan.dont_use)}",
                self.through]

    def flow(self):
        """Run the flow in one make call, so that every step runs once, and print each stage as it starts."""
        log = self.logs / "flow.log"
        stages = STAGES[:STAGES.index(self.through) + 1]
        wall, lines = {}, []
        current, started = None, None

        def enter(stage):
            nonlocal current, started
            now = time.monotonic()
            if current:
                wall[current] = now - started
                self.report_stage(current)
            current, started = stage, now
            if stage:
                say(f"flow {stage}")

        enter("synth")
        with open(log, "w") as stream:
            process = subprocess.Popen(self.make_command(), cwd=self.work, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
            for line in process.stdout:
                stream.write(line)
                lines.append(line)
                match = RUNNING.match(line.strip())
                if match and stage_of(match.group(2)) != current:
                    enter(stage_of(match.group(2)))
            status = process.wait()
        if status != 0:
            steps = [RUNNING.match(line.strip()).group(2) for line in lines if RUNNING.match(line.strip())]
            last = self.flow_logs / f"{steps[-1]}.log" if steps else self.flow_logs / "1_2_yosys.log"
            raise BlockError(f"stage {current} failed, log {log}, last flow log {last}")
        enter(None)

        # Check that no step ran twice
        runs = step_runs(lines)
        again = sorted(step for step, count in runs.items() if count > 1)
        if again:
            raise BlockError(f"flow steps ran more than once: {', '.join(f'{s} {runs[s]} times' for s in again)}")
        times, steps = stage_times(self.flow_logs)
        absent = [stage for stage in stages if stage not in times]
        if absent:
            raise BlockError(f"no flow log of {', '.join(absent)} in {self.flow_logs}")
        say(f"stage times on {self.cores} cores, from the flow's logs and the clock")
        print("| stage | steps | OpenROAD steps started | flow logs | wall |\n|---|---|---|---|---|")
        for stage in stages:
            started_steps = sum(count for step, count in runs.items() if stage_of(step) == stage)
            print(f"| {stage} | {len(steps[stage])} | {started_steps} | {times[stage]:.1f} s | {wall[stage]:.1f} s |")
        print(f"| all | {sum(len(steps[stage]) for stage in stages)} | {sum(runs.values())} "
              f"| {sum(times[stage] for stage in stages):.1f} s | {sum(wall.values()):.1f} s |", flush=True)

    def report_stage(self, stage):
        prefix = str(STAGES.index(stage) + 1)
        seconds = 0.0
        for path in sorted(self.flow_logs.glob(f"{prefix}_*.log")):
            if not path.name.endswith(".tmp.log"):
                seconds += elapsed(path.read_text(errors="replace"), path)
        say(f"flow {stage} took {seconds:.1f} s")

    def hand_on(self):
        """Check the routed block and copy it to the sign-off's inputs."""
        for suffix in (".odb", ".gds"):
            path = self.results / f"6_final{suffix}"
            if not path.is_file() or path.stat().st_size == 0:
                raise BlockError(f"the flow wrote no {path}")
        masters = placed_cells(self.results / "6_final.def")
        absent = [cell for cell in self.cell_list.required if cell not in masters]
        if absent:
            raise BlockError(f"the routed block holds no {', '.join(absent)}, which {self.cell_list.path} requires")
        for suffix in (".odb", ".gds"):
            shutil.copyfile(self.results / f"6_final{suffix}", self.out / f"{self.top}{suffix}")

    def run(self):
        start = time.monotonic()
        self.prepare()
        self.clear()
        self.merge_lef()
        self.synthesise()
        self.flow()
        if self.through != "finish":
            say(f"stopped after {self.through}, so nothing is handed to signoff")
            return
        self.hand_on()
        say(f"{self.out / self.top}.odb and .gds written in {time.monotonic() - start:.0f} s on {self.cores} cores")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.block",
                                     description="Synthesise a design of blocks/ and run it through the flow.")
    parser.add_argument("name", help="a folder of blocks/")
    parser.add_argument("--build", default=ROOT / "build", type=Path, help="build folder (default: build)")
    parser.add_argument("--lef", type=Path, help="cell LEF folder (default: BUILD/views/lef)")
    parser.add_argument("--gds", type=Path, help="cell GDS folder (default: BUILD/gds)")
    parser.add_argument("--lib", type=Path, help="Liberty file in place of the one that the cells file names")
    parser.add_argument("--through", choices=STAGES, default="finish", help="last stage of the flow (default: finish)")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"), type=Path)
    parser.add_argument("--cores", default=os.environ.get("NUM_CORES") or os.cpu_count(), type=int)
    args = parser.parse_args(argv)
    run = Run(args.name, ROOT, args.build, args.lef or args.build / "views" / "lef", args.gds or args.build / "gds",
              args.lib, args.through, args.flow_home, args.cores)
    try:
        run.run()
    except (OSError, BlockError, platform.LefError, rules.RuleError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
