import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import error  # noqa: E402
import inject  # noqa: E402
import plot_transfer  # noqa: E402
from channel_session import position_mv  # noqa: E402

VREF = 1.2


# IDEAL MOMENT
def test_positions_span_90_mv():
    assert position_mv(0) == pytest.approx(-45.0)
    assert position_mv(7) == pytest.approx(45.0)
    assert position_mv(3) == pytest.approx(-45.0 + 270.0 / 7)


def test_ideal_moment_of_an_end_spot():
    # 1.2 nA at -45 mV and 200 pA on the seven other inputs, whose positions sum to +45 mV
    expected = (1.2e-9 * -45e-3 + 200e-12 * 45e-3) / 2.6e-9
    moment = error.ideal_moment(np.array([0.0, 7.0]), VREF)
    assert moment[0] == pytest.approx(VREF + expected, abs=1e-9)
    assert moment[1] == pytest.approx(VREF - expected, abs=1e-9)


def test_ideal_moment_between_inputs():
    moment = error.ideal_moment(np.array([3.5, 3.25]), VREF)
    assert moment[0] == pytest.approx(VREF, abs=1e-12)
    expected = (0.75e-9 * position_mv(3) + 0.25e-9 * position_mv(4)) * 1e-3 / 2.6e-9
    assert moment[1] == pytest.approx(VREF + expected, abs=1e-9)


# INJECTION STEPS
def steps(order=range(8), hold=1e-3, vddd=1.2):
    time = np.linspace(0, 9e-3, 9001)
    selects = [np.zeros_like(time) for _ in range(8)]
    for slot, n in enumerate(order):
        selects[n][(time >= 0.5e-3 + slot * hold) & (time < 0.5e-3 + (slot + 1) * hold - 1e-6)] = vddd
    return time, selects


def test_step_ends_in_order():
    time, selects = steps()
    ends = inject.step_ends(time, selects, 1.2)
    assert np.allclose(np.diff(ends), 1e-3, atol=2e-6)
    assert ends[0] == pytest.approx(1.5e-3, abs=2e-6)


def test_step_ends_refuse_a_missing_input():
    time, selects = steps()
    selects[5][:] = 0
    with pytest.raises(SystemExit, match="never selected input 5"):
        inject.step_ends(time, selects, 1.2)


def test_step_ends_refuse_a_swapped_order():
    time, selects = steps(order=[0, 1, 3, 2, 4, 5, 6, 7])
    with pytest.raises(SystemExit, match="before input 2"):
        inject.step_ends(time, selects, 1.2)


def test_step_ends_refuse_a_short_step():
    time, selects = steps(hold=0.5e-3)
    with pytest.raises(SystemExit, match="not 1 ms"):
        inject.step_ends(time, selects, 1.2)


def test_worst_error_in_both_orders():
    readings = [VREF + position_mv(n) * 1e-3 for n in range(8)]
    high = list(readings)
    high[1] += 3e-3
    high[6] -= 1e-3
    low = list(readings)
    low[1] += 1e-3
    low[6] -= 3e-3
    assert inject.worst_error_mv(high, VREF) == pytest.approx(3.0, abs=1e-9)
    assert inject.worst_error_mv(low, VREF) == pytest.approx(3.0, abs=1e-9)


def test_worst_error_refuses_missing_readings():
    with pytest.raises(ValueError):
        inject.worst_error_mv([VREF] * 7, VREF)


# TRANSFER PLOT
def transfer_log(tmp_path, rows=29, garble=None):
    lines = ["retry: position 1.25 flagged (voltage beyond vmax) at gminfactor=2, op repeated at gminfactor=3"]
    lines += [f"position {k / 4:.2f} error {0.1 * k - 1:+.4f} mV" for k in range(rows)]
    lines += ["offset_mv = 0.4", "error_mv = 1.4"]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble)
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_transfer_table_read(tmp_path):
    points = plot_transfer.read_error(transfer_log(tmp_path))
    assert len(points) == 29
    assert points[4] == pytest.approx((1.0, -0.6))
    assert points[28] == pytest.approx((7.0, 1.8))


@pytest.mark.parametrize("rows, garble", [(28, None), (29, ("position 1.25", "position 1.2.5")),
                                          (29, ("position 1.50 error -0.4000 mV", "position 1.50 error -0.4000"))])
def test_transfer_table_missing_or_garbled(tmp_path, rows, garble):
    with pytest.raises(ValueError):
        plot_transfer.read_error(transfer_log(tmp_path, rows, garble))


# NETLIST OF THE PLOTTED RUN
def test_plot_names_the_extracted_core(tmp_path):
    log = tmp_path / "spec" / "transfer" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "shrike_input.schematic.spice").write_text(".subckt shrike_input\n")
    assert plot_transfer.netlist_label(log) == "schematic"
    (tmp_path / "netlists" / "shrike_core.spice").write_text("* shrike_core, extracted by Magic\n")
    assert plot_transfer.netlist_label(log) == "extracted core"


def test_plot_without_netlists_fails(tmp_path):
    log = tmp_path / "spec" / "transfer" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("")
    with pytest.raises(ValueError):
        plot_transfer.netlist_label(log)
