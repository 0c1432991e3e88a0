"""Writes xschem/tune_dac.sch, the schematic of tune_dac, from the device table below."""
import sys
P, N, C = "pmos", "nmos", "cap"
groups = [
 ("reference and cascode bias", [
   ("MR", P, "ref_inner", "gref", "vdd", "vdd", 2, 10),
   ("MSR", P, "gref", "vbc", "ref_inner", "vdd", 2, 10),
   ("MCB1", P, "cbm", "vbc", "gref", "vdd", 2, 10),
   ("MCB2", P, "vbc", "vbc", "cbm", "vdd", 2, 10),
   ("MDB", P, "vdd", "vdd", "vdd", "vdd", 2, 10)]),
 ("binary branches and half unit", [
   ("MU0", P, "b0", "gref", "vdd", "vdd", 2, 10),
   ("MU1[1:0]", P, "b1", "gref", "vdd", "vdd", 2, 10),
   ("MU2[3:0]", P, "b2", "gref", "vdd", "vdd", 2, 10),
   ("MU3[7:0]", P, "b3", "gref", "vdd", "vdd", 2, 10),
   ("MUH1", P, "half_top", "gref", "vdd", "vdd", 2, 10),
   ("MUH2", P, "cas", "gref", "half_top", "vdd", 2, 10)]),
 ("steering switches", [(f"MS{k}", P, "cas", f"g{k}", f"b{k}", "vdd", 1.9, 4) for k in range(4)]
   + [(f"MSD{k}", P, "dump", f"h{k}", f"b{k}", "vdd", 1.9, 4) for k in range(4)]),
 ("cascode into rrep, dump cascode and their dummies", [
   ("MCAS", P, "rrep", "vbc", "cas", "vdd", 1.3, 1.6),
   ("MDR", P, "vdd", "vdd", "vdd", "vdd", 1.3, 1.6),
   ("MCD", P, "vss", "vbc", "dump", "vdd", 1.9, 4)]),
 ("code inverters to vsw", [(f"MPI{k}", P, f"g{k}", f"code{k}", "vdd", "vdd", 2, 3) for k in range(4)]
   + [(f"MNI{k}", N, f"g{k}", f"code{k}", "vsw", "vss", 2, 3) for k in range(4)]
   + [(f"MPH{k}", P, f"h{k}", f"g{k}", "vdd", "vdd", 2, 3) for k in range(4)]
   + [(f"MNH{k}", N, f"h{k}", f"g{k}", "vsw", "vss", 2, 3) for k in range(4)]),
 ("dummies at the inverter row ends", [(f"MDPI{k}", P, f"g{k}", "vdd", f"g{k}", "vdd", 2, 3) for k in range(4)]
   + [(f"MDNI{k}", N, f"g{k}", "vss", f"g{k}", "vss", 2, 3) for k in range(4)]
   + [(f"MDPH{k}", P, f"h{k}", "vdd", f"h{k}", "vdd", 2, 3) for k in range(4)]
   + [(f"MDNH{k}", N, f"h{k}", "vss", f"h{k}", "vss", 2, 3) for k in range(4)]),
 ("bias of the pin's device and of vsw", [
   ("MUN", P, "ngate", "gref", "vdd", "vdd", 2, 10),
   ("MNG1", N, "ngate", "ngate", "nbias", "vss", 2, 10),
   ("MNG2", N, "nbias", "nbias", "vss", "vss", 2, 10),
   ("MW1", P, "w1", "w1", "vdd", "vdd", 2, 10),
   ("MW2", N, "w1", "w1", "vsw", "vss", 2, 5),
   ("MWS", N, "vsw", "nbias", "vss", "vss", 2, 5)]),
 ("pin's device and start-up", [
   ("MNP", N, "vbc", "ngate", "iref", "vss", 2, 10),
   ("MST", N, "vbc", "start", "vss", "vss", 2, 10),
   ("MSK", N, "start", "rrep", "vss", "vss", 2, 10),
   ("MSC", P, "vdd", "start", "vdd", "vdd", 2, 10)]),
 ("capacitors", [
   ("CG", C, "gref", "vdd", 36.0),
   ("CW", C, "vdd", "vsw", 14.0)]),
]
pins = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "iref"), ("opin", "rrep"), ("opin", "nbias"),
        ("ipin", "code0"), ("ipin", "code1"), ("ipin", "code2"), ("ipin", "code3")]

def num(v):
    return f"{v:g}"

out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {written by xschem/tune_dac.py from its device table; edit that and run it again} -400 -900 0 0 0.3 0.3 {}"]
label = [0]
def lab(x, y, net, flip):
    label[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} lab={net}}}")
for i, (kind, net) in enumerate(pins):
    out.append(f"C {{{kind}.sym}} -400 {-760 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")
y0 = -760
for g, (title, devices) in enumerate(groups):
    gy = y0 + 260 * g
    out.append(f"T {{{title}}} -200 {gy - 60} 0 0 0.3 0.3 {{}}")
    for d, dev in enumerate(devices):
        x = -160 + 200 * (d % 8)
        y = gy + 130 * (d // 8)
        if dev[1] == C:
            name, _, top, bottom, size = dev[:5]
            count = dev[5] if len(dev) > 5 else 1
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={size}e-6\nl={size}e-6\nm={count}\nspiceprefix=X\n}}")
            lab(x, y - 30, top, 1)
            lab(x, y + 30, bottom, 1)
            continue
        name, kind, dn, gn, sn, bn, w, l = dev
        out.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={num(l)}u\nw={num(w)}u\nng=1\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X\n}}")
        top, bot = (sn, dn) if kind == P else (dn, sn)
        lab(x - 20, y, gn, 0)
        lab(x + 20, y - 30, top, 1)
        lab(x + 20, y + 30, bot, 1)
        lab(x + 20, y, bn, 1)
if len(sys.argv) != 2:
    sys.exit("usage: python3 xschem/tune_dac.py OUTPUT.sch")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
