#!/usr/bin/env python3
"""Run one bench deck with sg13_lv and sg13_hv at opposite process corners.

The sign-off corners move both oxides together, but the kit gives them separate corner
libraries. This command bench takes the row's header, puts the lv models at ff and the hv
models at ss (lvfast) and then the other way round (lvslow), and runs the deck and its post
command for each. Every figure comes back with the skew in its name, before the unit:
read_snm1_mv becomes read_snm1_lvfast_mv.

Usage: oxide_skew.py DECK [--post COMMAND] [--expect NAME ...] [--kit-cells]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SKEWS = {"lvfast": ("ff", "ss"), "lvslow": ("ss", "ff")}
MOS_LIB = re.compile(r"^(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+)mos_\w+?(_mismatch)?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*(error\b|.*\btimestep too small\b|.*\bsimulation\(s\) aborted\b)", re.IGNORECASE)


class SkewError(RuntimeError):
    pass


def skewed_header(text, lv, hv):
    """Return the header with the two MOS corner libraries set apart, keeping _mismatch."""
    found = {}
    lines = []
    for line in text.splitlines():
        match = MOS_LIB.match(line)
        if match:
            oxide = match.group(2).lower()
            found[oxide] = found.get(oxide, 0) + 1
            corner = lv if oxide == "lv" else hv
            line = f"{match.group(1)}mos_{corner}{match.group(3) or ''}"
        lines.append(line)
    if found != {"lv": 1, "hv": 1}:
        raise SkewError(f"header holds MOS libraries {found}, expected one lv and one hv")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {match.group(1).lower() for match in SUBCKT.finditer(text)}


def deck_body(path, root, provided=frozenset()):
    """Deck lines after the title, without the closing .end, with $ROOT as the sign-off tool reads it.

    An .include whose subcircuits are all in provided (the names that $SIGNOFF_NETLIST defines) is left
    out, as the sign-off tool leaves it out of a deck bench, so that the extracted view is the one run.
    """
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), Path(path).read_text()).splitlines()
    if not lines:
        raise SkewError(f"{path}: empty deck")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and provided:
            included = Path(match.group(1))
            if not included.is_file():
                raise SkewError(f"{path}: {included} is missing")
            names = subcircuits(included.read_text())
            if names and names <= provided:
                continue
        body.append(line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return body


def figures(text):
    return [(match.group(1), match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match]


def tagged(name, skew):
    head, _, unit = name.rpartition("_")
    return f"{head}_{skew}_{unit}" if head else f"{name}_{skew}"


def check_startup():
    # signoff points ngspice at its own start-up file, which loads the kit's OSDI models
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise SkewError("SPICE_USERINIT_DIR is not set, so ngspice would miss the OSDI models")
    init = Path(folder) / ".spiceinit"
    if not init.is_file() or "psp103" not in init.read_text():
        raise SkewError(f"{init} does not load the PSP OSDI model")


def kit_cells(environment):
    """The kit's standard-cell netlist, for a deck that holds the routed sequencer, whose cells the flow chose."""
    path = Path(environment.get("PDK_ROOT", "")) / KIT_CELLS
    if not environment.get("PDK_ROOT") or not path.is_file():
        raise SkewError(f"the kit's standard-cell netlist is missing ({path})")
    return path


def run_skew(skew, deck, post, environment, with_kit_cells=False):
    lv, hv = SKEWS[skew]
    folder = Path(environment["SIGNOFF_DIR"]) / skew
    folder.mkdir(parents=True, exist_ok=True)

    header = skewed_header(Path(environment["SIGNOFF_HEADER"]).read_text(), lv, hv)
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    lines = [f"{Path(deck).name} at lv {lv}, hv {hv}", header.rstrip("\n"), f".include {netlist}"]
    if with_kit_cells:
        lines.append(f".include {kit_cells(environment)}")
    lines += deck_body(deck, Path.cwd(), frozenset(subcircuits(netlist.read_text())))
    lines += [f".param vdd={environment['SIGNOFF_VDD']}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise SkewError(f"{skew}: ngspice exit {result.returncode}: {'; '.join(errors[:3]) or 'see ' + str(folder / 'run.log')}")
    found = figures(result.stdout)

    if post:
        post_environment = dict(environment, SIGNOFF_DIR=str(folder))
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], env=post_environment,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SkewError(f"{skew}: post exit {result.returncode}: {result.stderr.strip()[-300:]}")
        found += figures(result.stdout)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--post", default="")
    parser.add_argument("--expect", nargs="*", default=[], help="figures that every skew must print")
    parser.add_argument("--kit-cells", action="store_true",
                        help="include the kit's standard-cell netlist (for the routed sequencer's gates)")
    arguments = parser.parse_args(argv)

    environment = dict(os.environ)
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not environment.get(key):
                raise SkewError(f"{key} is not set")
        check_startup()
        results = {skew: run_skew(skew, arguments.deck, arguments.post, environment, arguments.kit_cells) for skew in SKEWS}
    except (SkewError, OSError) as error:
        print(f"oxide_skew: {error}", file=sys.stderr)
        return 1

    missing = []
    for skew, found in results.items():
        names = {name for name, _ in found}
        missing += [f"{name} ({skew})" for name in arguments.expect if name not in names]
        for name, value in found:
            print(f"{tagged(name, skew)} = {value}")
    if missing:
        print(f"oxide_skew: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
