* inuslope analog top: bias, ramp core and one comparator column

.subckt inuslope vdda vssa iref vref vin ramp t5 t4 t3 t2 t1 t0 az ramp_rst cmp
Xbias vssa iref nb isnk bias
Xcore vdda vssa iref nb isnk vref ramp_rst t5 t4 t3 t2 t1 t0 sum ramp ramp ramp_core
Xcmp vdda vssa iref nb vref vin ramp az cmp comparator

* wire loads: bias lines across the macro, ramp to the column, control lines from the logic
Cw_nb nb vssa 30f
Cw_iref iref vssa 30f
Cw_ramp ramp vssa 50f
Cw_az az vssa 10f
Cw_rst ramp_rst vssa 10f
Cw_cmp cmp vssa 10f
.ends
