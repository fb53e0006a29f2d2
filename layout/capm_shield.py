"""The capm shield stand-in (see layout/capm_shield.sh).

plane-order KIT_TECH OUT_TECH
    copies the kit's Magic technology with the MIM planes moved between the
    metals that they lie between: cap1 (capm) between metal3 and metal4, and
    cap2 (capm2) between metal4 and metal5.
scale KIT_SPICE SHIELD_SPICE SIGNOFF_SPICE OUT_SPICE
    writes signoff's extraction with every capacitor between two of the
    front end's pins scaled by the ratio of that pair's total in the shielded
    extraction to its total in the kit's. Inner nets are left as signoff
    extracted them, because the two raw extractions name them otherwise.
"""
import re
import sys

# The front end's pins and the MIM array's bottom-plate nets, which the
# layout labels; every MIM unit of the array lies between two of them.
PINS = set("""vdd vss ib pix vrefn trim_gain trim_offset vcm vcmi p1 p1b p1d p1db p2 p2b
p2d p2db pixdrv outp outn sumb crefdrv ctrimdrv c2a c2b""".split())
SUBSTRATE = {"VSUBS": "vss"}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def plane_order(kit, out):
    text = open(kit).read()
    old = re.compile(r"(\s*planeorder\s+\w+\s+\d+\n)+")
    match = None
    for block in old.finditer(text):
        if "planeorder cap1" in block.group(0):
            match = block
    if match is None:
        sys.exit("capm_shield: no planeorder block with cap1 in " + kit)
    planes = [line.split()[1] for line in match.group(0).strip().splitlines()]
    for plane in ("metal3", "metal4", "metal5", "cap1", "cap2"):
        if plane not in planes:
            sys.exit("capm_shield: no plane %s in the planeorder block" % plane)
    planes = [p for p in planes if p not in ("cap1", "cap2")]
    planes.insert(planes.index("metal4"), "cap1")
    planes.insert(planes.index("metal5"), "cap2")
    block = "".join("\n planeorder %s\t%d" % (p, i) for i, p in enumerate(planes)) + "\n"
    open(out, "w").write(text[:match.start()] + block + text[match.end():])


def value(word):
    found = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", word)
    if not found:
        raise ValueError("capm_shield: unreadable capacitance " + word)
    return float(found.group(1)) * UNITS[found.group(2)]


def pair(a, b):
    a, b = SUBSTRATE.get(a, a), SUBSTRATE.get(b, b)
    return tuple(sorted((a, b)))


def totals(path):
    sums = {}
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            key = pair(words[1], words[2])
            sums[key] = sums.get(key, 0.0) + value(words[3])
    if not sums:
        sys.exit("capm_shield: no capacitors in " + path)
    return sums


def scale(kit, shield, signoff, out):
    kit_sums, shield_sums = totals(kit), totals(shield)
    lines, changed, before, after = [], 0, 0.0, 0.0
    for line in open(signoff):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            key = pair(words[1], words[2])
            if set(key) <= PINS and key[0] != key[1] and kit_sums.get(key, 0.0) > 0:
                ratio = shield_sums.get(key, 0.0) / kit_sums[key]
                old = value(words[3])
                words[3] = "%.6gf" % (old * ratio * 1e15)
                line = " ".join(words) + "\n"
                changed += 1
                before += old
                after += old * ratio
        lines.append(line)
    if not changed:
        sys.exit("capm_shield: no capacitor between two pins in " + signoff)
    with open(out, "w") as handle:
        handle.write("* signoff's extraction of the front end with the couplings between its pins\n"
                     "* scaled to an extraction in which capm shields metal4 from metal3;\n"
                     "* written by layout/capm_shield.py\n")
        handle.writelines(lines)
    for key in (("crefdrv", "pix"), ("c2a", "pix"), ("c2b", "sumb"), ("sumb", "vss"), ("pix", "vss")):
        print("capm_shield: %s-%s %.3f fF with the kit's deck, %.3f fF shielded"
              % (key[0], key[1], kit_sums.get(key, 0.0) * 1e15, shield_sums.get(key, 0.0) * 1e15))
    print("capm_shield: %d capacitors between pins, %.2f fF scaled to %.2f fF"
          % (changed, before * 1e15, after * 1e15))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plane-order":
        plane_order(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "scale":
        scale(*sys.argv[2:])
    else:
        sys.exit(__doc__)
