#!/usr/bin/env python3
"""Convert bench: the whole column on transistors with the control logic in d_cosim.

The trim code comes from the procedure run on the model, characterised at this corner.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise  # noqa: E402
from benches.spicerun import Corner, SpiceError, deck_text, need, run_parallel  # noqa: E402
from model import model  # noqa: E402
from trim.trim import LSB_V  # noqa: E402

CYCLE = 10e-9
RAMP_START = 725e-9
VIN_FALL = 690e-9
INPUTS_LSB = {"zero": 0.0, "low": 20.5, "high": 80.5, "above": -6.4}
LATE_LSB = 80.5
LATE_DELAY = 300e-9
SETTLE_MARGIN = 50e-9
LEVELS = ("cells/ramp_core.sp", "cells/inuslope.sp")
WORKERS = 5

DECK = """
Vdda vdda 0 {{vdd}}
Iref vdda iref 10u
Rref_shunt vdda iref 1g
Vref vref_src 0 1.2
Rref vref_src vref 1k

* column input through the column line
Vin vin_src 0 pwl(0 1.2 {vin_fall} 1.2 {vin_edge} {vin_level})
Rcol vin_src vin 5k
Ccol vin 0 1p

* static trim bits
Vt5 t5s 0 {t5}
Vt4 t4s 0 {t4}
Vt3 t3s 0 {t3}
Vt2 t2s 0 {t2}
Vt1 t1s 0 {t1}
Vt0 t0s 0 {t0}
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

Xadc vdda 0 iref vref vin ramp t5 t4 t3 t2 t1 t0 az ramp_rst cmp inuslope

* The cosim library gives no outputs at the operating point, which would leave the integrator
* open and the dac cascodes collapsed, and the dac's gate line then recovers for microseconds.
* Start from the reset operating point instead.
.ic v(ramp)=1.2 v(xadc.xcore.sum)=1.2

* routing toward a later column array
Cramp_line ramp 0 1p

* control pins, 100 ohm sources into 10 fF of pin load (estimated)
Vclk clk_src 0 pulse(0 {{vddd}} 4.95n 100p 100p 4.9n 10n)
Vrst rst_src 0 pwl(0 0 15n 0 15.1n {{vddd}})
Vstart start_src 0 pwl(0 0 41n 0 41.1n {{vddd}} 51n {{vddd}} 51.1n 0)
Vsettle settle_src 0 pwl(0 {settle} {settle_end} {settle} {settle_edge} 0)
Rsettle settle_src settle 100
Csettle settle 0 10f
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rstart start_src start 100
Cclk clk 0 10f
Crst rst_n 0 10f
Cstart start 0 10f

Ain [clk rst_n start settle cmp] [dclk drst_n dstart dsettle dcmp] pin_in
.model pin_in adc_bridge in_low={{0.35*vddd}} in_high={{0.65*vddd}} rise_delay=100p fall_delay=100p
Actrl [dclk drst_n dstart dsettle dcmp]
+ [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="{root}/build/ctrl"
Aout [daz dramp_rst dhold dvalid ddone dunder dover dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [az ramp_rst hold valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] pin_out
.model pin_out dac_bridge out_low=0 out_high={{vddd}} out_undef={{0.5*vddd}} t_rise=100p t_fall=100p
Chold hold 0 10f
Cvalid valid 0 10f
Cdone done 0 10f
Cunder under 0 10f
Cover over 0 10f
Cc9 c9 0 10f
Cc8 c8 0 10f
Cc7 c7 0 10f
Cc6 c6 0 10f
Cc5 c5 0 10f
Cc4 c4 0 10f
Cc3 c3 0 10f
Cc2 c2 0 10f
Cc1 c1 0 10f
Cc0 c0 0 10f

.csparam vhalf = {{0.5*vddd}}
.options method=gear reltol=1e-4
.save valid done under over c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 i(vdda)

.control
tran 0.5n {stop}
let t_valid = -1
meas tran t_valid when v(valid)=vhalf rise=1
if t_valid > 0
  let t_read = t_valid + 2n
  let weight = 1
  let raw = 0
  let misses = 0
  foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    let level = -1
    meas tran level find v($bit) at=$&t_read
    if level < 0
      let misses = misses + 1
    end
    if level > vhalf
      let raw = raw + weight
    end
    let weight = 2 * weight
  end
  let level = -1
  meas tran level find v(under) at=$&t_read
  if level < 0
    let misses = misses + 1
  end
  let under_flag = level > vhalf
  let level = -1
  meas tran level find v(over) at=$&t_read
  if level < 0
    let misses = misses + 1
  end
  let over_flag = level > vhalf
  if misses = 0
    echo "raw_code = $&raw"
    echo "under_flag = $&under_flag"
    echo "over_flag = $&over_flag"
  end
end
{supply}
.endc
"""

SUPPLY = """
let t_done = -1
meas tran t_done when v(done)=vhalf rise=1
if t_done > 0
  let idd = -i(vdda)
  meas tran idd_mean avg idd from=45n to=$&t_done
  let idd_ua = idd_mean * 1e6
  echo "idd_ua = $&idd_ua"
end
"""


def conversion_deck(corner, vsig, code, whole=False, late=0.0):
    """One conversion; a late input falls `late` seconds into hold, with settle held meanwhile."""
    bits = {f"t{bit}": corner.vdd if code >> bit & 1 else 0.0 for bit in range(6)}
    vin_fall = VIN_FALL + late
    settle_end = vin_fall + SETTLE_MARGIN if late else 1e-9
    ramp_start = RAMP_START + (settle_end - VIN_FALL + 3 * CYCLE if late else 0.0)
    if whole:
        stop = ramp_start + 1026 * CYCLE
    else:
        stop = ramp_start + (max(vsig / LSB_V, 0) * 1.05 + 50) * CYCLE
    body = DECK.format(vin_fall=f"{vin_fall:.4g}", vin_edge=f"{vin_fall + 100e-12:.5g}",
                       vin_level=f"{1.2 - vsig:.6f}", stop=f"{stop:.4g}", root=model.ROOT,
                       settle=f"{corner.vddd if late else 0.0}", settle_end=f"{settle_end:.4g}",
                       settle_edge=f"{settle_end + 100e-12:.5g}",
                       supply=SUPPLY if whole else "", **bits)
    return deck_text(corner, f"conversion of {vsig * 1e3:.3f} mV at trim code {code}", body,
                     LEVELS)


def conversion_error(raw):
    """Worst error in codes of the inputs against ideal, codes taken relative to a zero input."""
    missing = [name for name in ("zero", "low", "high") if name not in raw]
    if missing:
        raise SpiceError(f"no raw code for {', '.join(missing)}")
    return max(abs(raw[name] - raw["zero"] - INPUTS_LSB[name]) for name in ("low", "high"))


def main():
    corner = Corner()
    trimmed_model = characterise.trim_on_model(corner)
    params, code = trimmed_model.params, trimmed_model.result.code

    decks = {}
    for name, level in INPUTS_LSB.items():
        whole = name == "zero" and corner.name == "tt"
        decks[f"convert_{name}"] = conversion_deck(corner, level * LSB_V, code, whole)
    if corner.name == "tt":
        decks["convert_late"] = conversion_deck(corner, LATE_LSB * LSB_V, code, late=LATE_DELAY)
    results = run_parallel(corner, decks, WORKERS)

    raw = {}
    for name in INPUTS_LSB:
        figures = results[f"convert_{name}"][0]
        raw[name], under, over = need(figures, "raw_code", "under_flag", "over_flag")
        if over or (under and name != "above"):
            raise SpiceError(f"conversion {name} flagged {'over' if over else 'under'}")
    zero = raw["zero"]
    modelled = model.convert_many(params, [(INPUTS_LSB[name] * LSB_V, code)
                                           for name in ("zero", "low", "high")])
    transistor = [raw["zero"], raw["low"], raw["high"]]

    print(f"trim_code = {code}")
    for name in INPUTS_LSB:
        print(f"raw_{name}_code = {raw[name]:.0f}")
    print(f"zero_code = {zero:.0f}")
    print(f"above_reset_codes = {zero - raw['above']:.0f}")
    print(f"err_codes = {conversion_error(raw):.2f}")
    print(f"model_diff_codes = {max(abs(a - b) for a, b in zip(modelled, transistor)):.0f}")
    if corner.name == "tt":
        late = need(results["convert_late"][0], "raw_code")[0]
        print(f"raw_late_code = {late:.0f}")
        print(f"late_diff_codes = {abs(late - raw['high']):.0f}")
        print(f"idd_ua = {need(results['convert_zero'][0], 'idd_ua')[0]:.2f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "convert")
