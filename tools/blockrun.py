#!/usr/bin/env python3
"""Run one block bench in plain ngspice at one corner of the kit."""
import glob
import os
import re
import subprocess
import sys

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, -40),
    "ff_hot": ("ff", 1.9, 85),
}


def main(argv):
    if len(argv) != 4 or argv[2] not in CORNERS:
        print("usage: blockrun.py DECK tt|ss_cold|ff_hot OUTDIR", file=sys.stderr)
        return 2
    deck, corner, outdir = argv[1], argv[2], argv[3]
    process, vdd, temp = CORNERS[corner]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kitlib = os.path.join(pdk_root, os.environ.get("PDK", "sky130A"),
                          "libs.tech/combined/sky130.lib.spice")
    os.makedirs(outdir, exist_ok=True)

    with open(deck) as handle:
        title, body = handle.readline(), handle.read()
    netlists = sorted(glob.glob(os.path.join(root, "build/xschem/*.spice")))
    head = [title.rstrip("\n"), f'.lib "{kitlib}" {process}', f".temp {temp}",
            f".param vdd={vdd}"]
    head += [f'.include "{path}"' for path in netlists]
    with open(os.path.join(outdir, "run.sp"), "w") as handle:
        handle.write("\n".join(head) + "\n" + body.replace("$ROOT", root))
    with open(os.path.join(outdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    with open(os.path.join(outdir, "run.log"), "w") as log:
        # included files name $ROOT and $PDK_ROOT too, which ngspice reads from the environment
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=outdir,
                                env=dict(os.environ, ROOT=root, PDK_ROOT=pdk_root),
                                stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(outdir, "run.log")).read()
    for line in text.splitlines():
        if re.match(r"^[A-Za-z_][\w.]* = \S+$", line.strip()):
            print(line.strip())
    if result.returncode or "Error" in text or "error:" in text:
        print(f"blockrun: {deck} failed, see {outdir}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
