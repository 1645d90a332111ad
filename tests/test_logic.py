import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]

import logic  # noqa: E402
import reload  # noqa: E402
from tester import (EDGE, LOGIC_SOURCES, PERIOD, code_of, compile_logic, icarus_figure, pwl,  # noqa: E402
                    run_icarus, serial_bits, serial_load, shift_edges, sources, word_bits)


# SERIAL LOAD
def bits_at_rising_edges(code_x, code_y, first_rise=10e-6, start_cycle=3):
    """What the register samples at each rising edge while shift is high."""
    return sampled_bits(serial_load(code_x, code_y, first_rise, start_cycle), first_rise, start_cycle)


def sampled_bits(load, first_rise, start_cycle):
    shift, data, update, taken = load

    def level(changes, time):
        value = 0
        for moment, new in changes:
            if moment <= time:
                value = new
        return value

    sampled = []
    for cycle in range(start_cycle, start_cycle + 14):
        edge = first_rise + cycle * PERIOD
        if level(shift, edge):
            sampled.append(level(data, edge))
    updates = [first_rise + cycle * PERIOD for cycle in range(start_cycle, start_cycle + 14)
               if level(update, first_rise + cycle * PERIOD)]
    return sampled, updates, taken


def test_word_goes_x_first_most_significant_bit_first():
    sampled, updates, taken = bits_at_rising_edges(9, 22)
    assert sampled == [0, 1, 0, 0, 1, 1, 0, 1, 1, 0]
    assert updates == [taken]
    assert taken == pytest.approx(10e-6 + 13 * PERIOD)


def test_axes_are_not_swapped_or_mirrored():
    assert bits_at_rising_edges(22, 9)[0] == [1, 0, 1, 1, 0, 0, 1, 0, 0, 1]
    assert bits_at_rising_edges(13, 0)[0] == [0, 1, 1, 0, 1, 0, 0, 0, 0, 0]
    assert word_bits(0, 13) == [0, 0, 0, 0, 0, 0, 1, 1, 0, 1]


def test_short_load_shifts_only_its_bits():
    load = serial_bits([1, 0, 1], 10e-6, 4)
    sampled, updates, taken = sampled_bits(load, 10e-6, 4)
    assert sampled == [1, 0, 1]
    assert updates == [taken] == [pytest.approx(10e-6 + 7 * PERIOD)]


def test_shift_edges_are_the_sampling_edges():
    edges = shift_edges(10e-6, 3)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(10e-6 + 3 * PERIOD)
    assert edges[-1] == pytest.approx(serial_load(1, 2, 10e-6, 3)[3] - PERIOD)


def test_changes_fall_between_rising_edges():
    shift, data, update, _ = serial_load(31, 0, 10e-6, 5)
    for moment, _ in shift + data + update:
        phase = ((moment - 10e-6) / PERIOD) % 1
        assert phase == pytest.approx(0.5)


@pytest.mark.parametrize("code", [-1, 32, 9.0, True, "9"])
def test_serial_load_refuses_bad_codes(code):
    with pytest.raises(ValueError, match="code x"):
        serial_load(code, 16, 10e-6, 3)
    with pytest.raises(ValueError, match="code y"):
        serial_load(16, code, 10e-6, 3)


@pytest.mark.parametrize("bits, cycle", [([], 3), ([0, 2], 3), ([1, True], 3), ([0.0], 3), ([1], 0), ([1], 2.0)])
def test_serial_bits_refuses_bad_bits_or_cycles(bits, cycle):
    with pytest.raises(ValueError):
        serial_bits(bits, 10e-6, cycle)


def test_pwl_text():
    assert pwl([(1e-3, 1), (2e-3, 1), (3e-3, 0)]) == (
        f"PWL(0 {{vddd*0}} 0.001 {{vddd*0}} {1e-3 + EDGE:.9g} {{vddd*1}} "
        f"0.003 {{vddd*1}} {3e-3 + EDGE:.9g} {{vddd*0}})")


@pytest.mark.parametrize("levels", [[(1e-3, 2)], [(2e-3, 1), (1e-3, 0)]])
def test_pwl_refuses_bad_levels_or_order(levels):
    with pytest.raises(ValueError):
        pwl(levels)


def test_sources_go_through_100_ohm():
    assert sources({"clk": "0", "trimrstn": "1"}) == (
        "Vclk CLKSRC 0 0\nRclk CLKSRC CLK 100\nVtrimrstn TRIMRSTNSRC 0 1\nRtrimrstn TRIMRSTNSRC TRIMRSTN 100")


# TRIM CODE FROM LEVELS
def test_code_of_reads_bit_0_first():
    assert code_of([1.2, 0, 0, 1.2, 0], 1.2) == 9
    assert code_of([0, 0, 0, 0, 3.3], 3.3) == 16
    assert code_of([0.05, 0.1, 0.0, 0.02, 0.0], 3.3) == 0


def test_code_of_refuses_middle_levels_and_wrong_counts():
    with pytest.raises(ValueError, match="bit 2"):
        code_of([0, 0, 1.65, 0, 0], 3.3)
    with pytest.raises(ValueError):
        code_of([0, 0, 0, 0], 3.3)


# HELD CODE AND INJECTION
def trim_waves(codes, times, axis="y"):
    waves = {"time": np.array(times)}
    for bit in range(5):
        waves[f"trim{axis}{bit}"] = np.array([1.2 * ((code >> bit) & 1) for code in codes])
    return waves


def test_held_code():
    waves = trim_waves([16, 9, 9, 9, 16], [0, 1, 2, 3, 4])
    assert logic.held_code(waves, 1, 3, 1.2) == 9
    assert logic.held_code(waves, 0, 3, 1.2) is None
    assert logic.held_code(waves, 1, 4, 1.2) is None
    waves.update(trim_waves([16, 24, 24, 24, 24], [0, 1, 2, 3, 4], "x"))
    assert logic.held_code(waves, 1, 4, 1.2, "x") == 24


def test_serial_out_reads_before_each_edge():
    time = np.arange(0, 50e-6, 0.5e-6)
    # trim_out changes just after each rising edge at 10, 20, 30 and 40 us
    level = np.select([time < 10.1e-6, time < 20.1e-6, time < 30.1e-6, time < 40.1e-6], [1.2, 0.0, 1.2, 0.6], 0.0)
    waves = {"time": time, "trimout": level}
    assert logic.serial_out(waves, [10e-6, 20e-6, 30e-6, 40e-6], 1.2) == [1, 0, 1, None]
    assert logic.bits_text([1, 0, None]) == "10?"


def test_one_hot_faults():
    waves = {f"inj{n}": np.zeros(4) for n in range(8)}
    waves["inj2"][:] = [0, 1.2, 1.2, 0]
    assert logic.one_hot_faults(waves, 1.2) == 0
    waves["inj5"][:] = [0, 0, 1.2, 1.2]
    assert logic.one_hot_faults(waves, 1.2) == 1


def test_host_checks_come_in_order():
    text, checks, readbacks = logic.host()
    assert [codes for _, _, codes in checks] == [(16, 16), logic.FIRST_CODES, (16, 16), logic.SECOND_CODES,
                                                 logic.THIRD_CODES]
    moments = [moment for _, moment, _ in checks]
    assert moments == sorted(moments) and moments[-1] < logic.STOP
    assert moments[1] < logic.RST_PULSE[0] and logic.START_PULSE[0] < logic.SEQUENCE[0] < logic.START_PULSE[1]
    assert logic.TRIM_RST_PULSE[1] < moments[2] < readbacks[1][1][0]
    assert len(re.findall(r"^R\w+ \w+SRC \w+ 100$", text, re.M)) == 7


def test_host_reads_back_the_reset_word_and_the_second_load():
    _, checks, readbacks = logic.host()
    reset = [1, 0, 0, 0, 0, 1, 0, 0, 0, 0]
    assert [bits for _, _, bits in readbacks] == [reset, reset, word_bits(*logic.SECOND_CODES)]
    # the third load shifts out after the second has been taken
    assert checks[3][1] < readbacks[2][1][0]
    assert all(len(edges) == 10 for _, edges, _ in readbacks)


def test_axes_of_each_load_differ():
    for codes in (logic.FIRST_CODES, logic.SECOND_CODES, logic.THIRD_CODES):
        assert codes[0] != codes[1]


def test_reload_host_loads_the_code_after_the_resets():
    text, (taken, check) = reload.host(5, 9)
    assert reload.READ_RESET < taken < reload.READ_RELOAD - 0.5e-3
    assert reload.READ_RELOAD < check < reload.READ_CHECK - 0.5e-3
    assert reload.READ_VDDD_DOWN < reload.VDDD_UP < reload.FIRST_RISE < reload.RESET_RELEASE
    assert reload.RESET_RELEASE < reload.FIRST_RISE + (reload.RELOAD_CYCLE - 0.5) * PERIOD


def test_reload_host_puts_the_chosen_code_on_trim_y():
    # the reload carries the chosen code 5 on y and the check code 9 on x, then the swap
    text, updates = reload.host(5, 9)
    reload_load = serial_load(9, 5, reload.FIRST_RISE, reload.RELOAD_CYCLE)
    check_load = serial_load(5, 9, reload.FIRST_RISE, reload.CHECK_CYCLE)
    assert f"Vtrimdata TRIMDATASRC 0 {pwl(reload_load[1] + check_load[1])}\n" in text
    assert updates == (reload_load[3], check_load[3])


def test_check_code_differs_from_the_chosen_one():
    assert reload.check_code(16) == 9
    assert reload.check_code(9) == 22


def test_settling_known_answer():
    time = np.linspace(0, 1e-3, 1001)
    change = time[200]
    wave = np.where(time < change, 0.0, 10.0 * np.exp(-(time - change) / 50e-6) - 5.0)
    excursion, settle = reload.settling(time, wave, change, -5.0, 0.1)
    assert excursion == pytest.approx(10.0, abs=1e-6)
    # 10 exp(-t/50 us) falls to 0.1 at t = 50 us ln 100 = 230 us
    assert settle == pytest.approx(230e-6, abs=2e-6)
    assert reload.settling(time, np.full_like(time, -5.0), 0.2e-3, -5.0, 0.1) == (0.0, 0.0)
    with pytest.raises(ValueError):
        reload.settling(time, wave, 2e-3, -5.0)


# ICARUS OUTPUT
def test_icarus_figure():
    log = "12 ns something\nfailures = 3\nunknown_outputs = 0\n$finish called\n"
    assert icarus_figure(log, "failures") == 3
    assert icarus_figure(log, "unknown_outputs") == 0


@pytest.mark.parametrize("log", ["nothing here\n", "failures = x\n", "failures = -1\n",
                                 "failures = 1\nfailures = 0\n", "failures=\n"])
def test_icarus_figure_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        icarus_figure(log, "failures")


def test_logic_sources_match_the_makefile():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^LOGIC_SOURCES := (.*)$", text, re.M)[1].split()
    assert listed == LOGIC_SOURCES


# RESET TEST
@pytest.fixture(scope="module")
def icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed")


def reset_test(folder, trim_source=None):
    """Compile and run the reset test, with shrike_trim.sv replaced by trim_source."""
    sources = [ROOT / name for name in LOGIC_SOURCES] + [ROOT / "rtl/shrike_logic_reset_tb.sv"]
    if trim_source is not None:
        planted = folder / "shrike_trim.sv"
        planted.write_text(trim_source)
        sources = [planted if source.name == "shrike_trim.sv" else source for source in sources]
    compiled = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(s) for s in sources], check=True)
    return icarus_figure(run_icarus(compiled), "unknown_outputs")


def test_reset_test_passes_on_the_design(tmp_path, icarus):
    assert reset_test(tmp_path) == 0


def test_reset_test_sees_codes_left_out_of_reset(tmp_path, icarus):
    source = (ROOT / "rtl/shrike_trim.sv").read_text()
    lines = ["      code_x <= RESET_CODE;\n", "      code_y <= RESET_CODE;\n"]
    assert all(line in source for line in lines)
    # ten code bits unknown with the other inputs low and with them high
    for line in lines:
        source = source.replace(line, "")
    assert reset_test(tmp_path, source) == 20


def test_reset_test_sees_a_word_left_out_of_reset(tmp_path, icarus):
    source = (ROOT / "rtl/shrike_trim.sv").read_text()
    line = "      word   <= {RESET_CODE, RESET_CODE};\n"
    assert line in source
    # trim_out unknown with the other inputs low and with them high, and with them high the
    # codes that update copies from the word
    assert reset_test(tmp_path, source.replace(line, "")) >= 2


# D_COSIM WIDTHS
def vector_width(source, name):
    found = re.search(rf"(input|output)\s+wire\s+\[(\d+):0\]\s+{name}\b", source)
    return int(found[2]) + 1


def test_cosim_vectors_match_the_wrapper():
    wrapper = (ROOT / "rtl/shrike_logic_cosim.sv").read_text()
    include = (ROOT / "benches/logic_cosim.inc").read_text()
    instance = re.search(r"^Alogic (.*?) logic_rtl$", include, re.M | re.S)[1].replace("\n+", " ")
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert len(inputs.split()) == vector_width(wrapper, "in") == 7
    assert len(outputs.split()) == vector_width(wrapper, "out") == 21
    # listed from the top bit down: trim_out, then trim_y 4..0, trim_x 4..0
    assert outputs.split()[:11] == ["dtrimout"] + [f"dtrimy{n}" for n in range(4, -1, -1)] + [
        f"dtrimx{n}" for n in range(4, -1, -1)]
    for port, bits in (("trim_x", "14:10"), ("trim_y", "19:15"), ("trim_out", "20")):
        assert re.search(rf"\.{port}\s*\(out\[{bits}\]\)", wrapper)


def test_compile_failure_stops_the_bench(tmp_path, icarus, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="iverilog failed"):
        compile_logic("no_such_top", [], "broken.vvp")


def test_run_icarus_refuses_a_bench_that_does_not_finish(tmp_path, icarus):
    bench = tmp_path / "stop.sv"
    bench.write_text("module stop_tb; initial begin $display(\"failures = 0\"); $stop; end endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "stop.vvp"), str(bench)], check=True)
    with pytest.raises(SystemExit):
        run_icarus(tmp_path / "stop.vvp")


# MODEL EXPECTATION
def test_model_offset_at_defaults_is_the_trim_law():
    values = {"n_pair": 1.35}
    assert logic.model_offset_mv(values, 16, 27) == pytest.approx(0.0, abs=1e-9)
    # code 9: M = 57/71, -1.35 kT/q ln M = +7.67 mV
    assert logic.model_offset_mv(values, 9, 27) == pytest.approx(7.669, abs=0.01)
    assert logic.model_offset_mv(values, 23, 27) == pytest.approx(-7.669, abs=0.01)


def test_model_offset_takes_the_mirror_error_and_pair_offset():
    values = {"n_pair": 1.5, "m_error": 0.01, "vos_core": -0.5e-3}
    # -1.5 x 25.85 mV x ln 1.01 = -0.386 mV, and the pair offset -0.5 mV
    assert logic.model_offset_mv(values, 16, 27) == pytest.approx(-0.886, abs=0.002)
    with pytest.raises(KeyError):
        logic.model_offset_mv({}, 16, 27)
