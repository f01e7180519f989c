"""Platform files for the flow"""

import argparse
import re
import sys
from pathlib import Path

HEADER = 'VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR "/" ;\nBUSBITCHARS "[]" ;\n'
BLOCK = re.compile(r"^\s*(SITE|MACRO)\s+(\S+)\s*$")


class LefError(Exception):
    """A LEF file that cannot be merged."""


def lef_blocks(text, path):
    """Return the SITE and MACRO statements of one LEF file, each with its END line."""
    blocks = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        match = BLOCK.match(lines[index])
        if not match:
            index += 1
            continue
        name = match.group(2)
        end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$")
        for stop in range(index + 1, len(lines)):
            if end.match(lines[stop]):
                break
        else:
            raise LefError(f"{path}: {match.group(1)} {name} has no END {name}")
        blocks.append((match.group(1), name, "\n".join(lines[index:stop + 1])))
        index = stop + 1
    return blocks


def merge_lef(paths, out):
    """Write one LEF with every site first and then every macro, refusing a name given twice."""
    sites, macros, seen = [], [], set()
    for path in paths:
        found = lef_blocks(Path(path).read_text(), path)
        if not found:
            raise LefError(f"{path}: no SITE or MACRO")
        for kind, name, text in found:
            if (kind, name) in seen:
                raise LefError(f"{path}: {kind} {name} is given twice")
            seen.add((kind, name))
            (sites if kind == "SITE" else macros).append(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(HEADER + "\n".join(sites + macros) + "\nEND LIBRARY\n")
    return len(sites), len(macros)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edtrak.platform", description="Write the merged LEF that the flow reads.")
    parser.add_argument("lef", nargs="+", help="site and cell LEF files")
    parser.add_argument("--out", required=True, help="merged LEF")
    args = parser.parse_args(argv)
    try:
        sites, macros = merge_lef(args.lef, args.out)
    except (OSError, LefError) as error:
        print(f"edtrak.platform: {error}", file=sys.stderr)
        return 1
    print(f"edtrak.platform: {args.out} has {sites} sites and {macros} macros")
    return 0


if __name__ == "__main__":
    sys.exit(main())
