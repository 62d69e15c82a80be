#!/usr/bin/env python3
"""Types out cells/inuslope_array.sp: the row's shared part, its line sections and 256 columns."""

from pathlib import Path

COLUMNS = 256
SECTIONS = 8
PER_SECTION = COLUMNS // SECTIONS

HEAD = """\
* inuslope row analog top: one ramp for {columns} columns, typed out by cells/gen_inuslope_array.py

* one 640 um section of the ramp line and of the columns' bias and reference lines
* ramp line: met4, 3 um wide, 0.047 ohm/sq, 8.4 aF/um2 and 36.7 aF/um to substrate
* bias line: met2, 1 um wide, 0.125 ohm/sq
* reference line: met2, 4 um wide, so the far columns end auto-zero within 1 mV of the near ones
.subckt row_section vssa line_in line_out nbc_in nbc_out vrefc_in vrefc_out
Rline line_in line_out 10
Cw_line line_out vssa 64f
Rnbc nbc_in nbc_out 80
Cw_nbc nbc_out vssa 45f
Rvrefc vrefc_in vrefc_out 20
Cw_vrefc vrefc_out vssa 90f
.ends

* shared part of the row: bias, ramp core, line driver, and the columns' bias and reference
* The driver closes the core's integrator loop from sum, so the core's op-amp output is tied
* to vdda and that op-amp rests in a known state. The driver's output (drive) and the core's
* ramp pin are joined at the top, so a bench can meter the dac current or open the loop
* between them, and sum is a port for the loop bench's dc path, as on the core.
* The driver has a supply port of its own, joined to vdda at the top, for its current.
.subckt row_head vdda vdda_line vssa iref vref rst t5 t4 t3 t2 t1 t0 sum drive ramp line
+ nbc vrefc
Xbias vssa iref nb isnk bias
Xcore vdda vssa iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum vdda ramp ramp_core
Xdriver vdda_line vssa iref nb vref sum drive line ramp_driver
Xcbias vdda vssa iref nb nbc column_bias
Xcref vdda vssa iref nb vref vrefc column_ref

* wire loads: bias lines across the head, the driver's output to the core's ramp pin
Cw_nb nb vssa 30f
Cw_iref iref vssa 30f
Cw_drive drive vssa 50f
.ends

.subckt inuslope_array vdda vssa iref vref t5 t4 t3 t2 t1 t0 az ramp_rst ramp
+ {vin_ports}
+ {cmp_ports}
Xhead vdda vdda vssa iref vref ramp_rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0
+ row_head
{sections}
* wire loads: control lines along the row, about 3 fF a column
Cw_az az vssa {control_ff}f
Cw_rst ramp_rst vssa 20f

* columns, {per_section} on each section's tap
{columns_text}
.ends
"""


def _wrapped(names, width=8):
    return "\n+ ".join(" ".join(names[i:i + width]) for i in range(0, len(names), width))


def netlist():
    sections = "\n".join(
        f"Xs{k} vssa line{k - 1} line{k} nbc{k - 1} nbc{k} vrefc{k - 1} vrefc{k} row_section"
        for k in range(1, SECTIONS + 1))
    columns = []
    for column in range(COLUMNS):
        tap = column // PER_SECTION + 1
        columns.append(f"Xcol{column} vdda vssa iref nbc{tap} vrefc{tap} vin{column} line{tap} az "
                       f"cmp{column} comparator")
    return HEAD.format(
        columns=COLUMNS,
        vin_ports=_wrapped([f"vin{column}" for column in range(COLUMNS)]),
        cmp_ports=_wrapped([f"cmp{column}" for column in range(COLUMNS)]),
        sections=sections,
        control_ff=3 * COLUMNS,
        per_section=PER_SECTION,
        columns_text="\n".join(columns),
    )


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "inuslope_array.sp").write_text(netlist())
