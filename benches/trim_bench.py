#!/usr/bin/env python3
"""Trim bench: the procedure runs on the model characterised at the corner, and its code is
applied to the transistors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise  # noqa: E402
from benches.spicerun import Corner  # noqa: E402


def main():
    corner = Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    trimmed_model, checked = characterise.model_at_corner(
        corner, characterise.SAMPLE_RAMP if sample else characterise.COLUMN_RAMP)
    currents, nominal, result = trimmed_model.currents, trimmed_model.nominal, trimmed_model.result
    code, trimmed, draw_change = result.code, checked.ramp, checked.draw_change
    steps = characterise.slope_table(currents, code, trimmed["slope_vus"])

    print(f"trim_code = {code}")
    print(f"trim_at_end = {int(result.at_end)}")
    print(f"dac_draw_change_pct = {draw_change:.6f}")
    print(f"slope_err_pct = {characterise.error_pct(trimmed['slope_vus']):.4f}")
    print(f"slope_untrimmed_err_pct = {characterise.error_pct(nominal['slope_vus']):.4f}")
    print(f"model_slope_err_pct = {100 * result.error:.4f}")
    if code > 0:
        print(f"slope_below_err_pct = {characterise.error_pct(steps[code - 1]):.4f}")
    if code < 63:
        print(f"slope_above_err_pct = {characterise.error_pct(steps[code + 1]):.4f}")
    print(f"slope_law_misfit_pct = {trimmed_model.misfit:.4f}")
    print(f"ramp_inl_lsb = {trimmed['inl_lsb']:.4f}")
    print(f"release_lsb = {trimmed['release_lsb']:.4f}")
    print(f"reset_error_lsb = {trimmed['reset_error_lsb']:.5f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "trim")
