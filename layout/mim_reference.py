import argparse
import pathlib
import sys

MODEL = "sky130_fd_pr__cap_mim_m3_1"
LOAD_PREFIXES = ("xxcla[", "xxclb[", "xxcldp[", "xxcldn[")
ARRAYS = {
    "mim_array": ("pix sumb c2a c2b crefdrv ctrimdrv vss", lambda name: not name.startswith(LOAD_PREFIXES)),
    "mim_load": ("outn outp vss", lambda name: name.startswith(LOAD_PREFIXES)),
}


def mim_units(netlist):
    units = []
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "frontend"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[3] == MODEL:
            units.append(words)
    return units


def reference(name, ports, units):
    lines = [
        f"* {name}: the MIM units of the front end that its layout draws, written by",
        "* layout/mim_reference.py from the netlist of xschem/frontend.sch",
        f".subckt {name} {ports}",
    ]
    for words in units:
        lines.append(" ".join(words[:4] + [w for w in words[4:] if w.split("=")[0] in ("W", "L")]))
    lines += [".ends", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("outdir", type=pathlib.Path)
    args = parser.parse_args()

    units = mim_units(args.netlist)
    for name, (ports, wanted) in ARRAYS.items():
        chosen = [words for words in units if wanted(words[0].lower())]
        if not chosen:
            sys.exit(f"no MIM units for {name} in {args.netlist}")
        for words in chosen:
            missing = set(words[1:3]) - set(ports.split())
            if missing:
                sys.exit(f"{words[0]} reaches {' '.join(sorted(missing))}, which {name} has no pin for")
        (args.outdir / f"{name}.spice").write_text(reference(name, ports, chosen))
        print(f"{name}: {len(chosen)} units")


if __name__ == "__main__":
    main()
