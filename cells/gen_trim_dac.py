#!/usr/bin/env python3
"""Types out cells/trim_dac.sp: the hand-kept part, its wide devices, then the 63 binary units."""

from pathlib import Path

HEAD = """\

.subckt trim_dac vdda vssa pcas t5 t4 t3 t2 t1 t0 out

* reference, 332 unit fingers at 2.5 uA, so a unit carries 7.53 nA, 0.482% of the nominal 1.5625 uA
* wide devices are built of 1 um fingers, since the models are binned by finger width
* and a single wide device would not track the units
* the resistor drop sets the source devices' vsd, as in the nmos bias
XRself pb pcas vssa sky130_fd_pr__res_high_po w=0.35 l=85
{reference}
* fixed part, 180 units, four groups of 45 placed symmetrically about the array's centre
* law: I = I_nom x (0.867 + 0.00482 x code), -13.3% to +17.1%, centred on the extracted
* corner spread, which C_int's wiring capacitance moves 0.9% slow
{fixed}
* bit switches
* a cleared bit pulls its cascode gates to vdda, so its units are simply off
* long switches, since their leakage into pcas at ff_hot moved every unit by half a step
Mon5 cg5 t5 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff5 cg5 t5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon4 cg4 t4 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff4 cg4 t4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon3 cg3 t3 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff3 cg3 t3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon2 cg2 t2 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff2 cg2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon1 cg1 t1 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff1 cg1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mon0 cg0 t0 pcas vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Moff0 cg0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""

# fingers of each reference half and of each fixed group
REFERENCE_FINGERS = 166
FIXED_FINGERS = 45

UNIT = ("Mc{bit}_{index} out cg{bit} x{bit}_{index} vdda sky130_fd_pr__pfet_01v8 w=1 l=2 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "Mu{bit}_{index} x{bit}_{index} pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58\n")

TAIL = ".ends\n"


def wide(name, drain, gate, source, fingers, length):
    """A wide device of 1 um fingers, with the junctions of that many unit fingers."""
    area, perimeter = round(0.29 * fingers, 2), round(2.58 * fingers, 2)
    return (f"{name} {drain} {gate} {source} vdda sky130_fd_pr__pfet_01v8 w={fingers} "
            f"l={length} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}\n")


def netlist():
    reference = "".join(wide(f"Mrc{half}", "pb", "pcas", f"xr{half}", REFERENCE_FINGERS, 2)
                        for half in (1, 2))
    reference += "".join(wide(f"Mr{half}", f"xr{half}", "pb", "vdda", REFERENCE_FINGERS, 8)
                         for half in (1, 2))
    fixed = "".join(wide(f"Mfc{group}", "out", "pcas", f"xf{group}", FIXED_FINGERS, 2)
                    for group in range(1, 5))
    fixed += "".join(wide(f"Mf{group}", f"xf{group}", "pb", "vdda", FIXED_FINGERS, 8)
                     for group in range(1, 5))
    head = HEAD.format(reference=reference, fixed=fixed)
    text = "* six-bit trim dac, typed out by cells/gen_trim_dac.py\n" + head + "\n"
    for bit in reversed(range(6)):
        count = 1 << bit
        text += f"* bit {bit}, {count} unit{'s' if count > 1 else ''}\n"
        text += "".join(UNIT.format(bit=bit, index=index) for index in range(1, count + 1))
        text += "\n"
    return text + TAIL


if __name__ == "__main__":
    Path(__file__).with_name("trim_dac.sp").write_text(netlist())
