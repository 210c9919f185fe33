import pytest

from arupix import ROOT
from arupix.benches.stimulus import EDGE_NS, render_transient_stimulus, transient_stimulus
from arupix.design import load_design
from arupix.spec import load_spec

DESIGN = ROOT / "designs" / "faps_sky130.sized.yaml"
SPEC = ROOT / "specs" / "faps_sky130.yaml"


@pytest.fixture(scope="module")
def stimulus():
    return transient_stimulus(load_design(DESIGN), load_spec(SPEC))


def edges(line, level):
    return [time_ns for time_ns, new_level in line.edges[1:] if new_level == level]


def test_stimulus_renders_from_committed_files():
    design = load_design(DESIGN)
    text = render_transient_stimulus(design, load_spec(SPEC))
    bias = design.bias
    code = bias["trim_code"]
    assert "designs/faps_sky130.sized.yaml" in text
    assert f"ireference iref 0 {bias['reference_current_ua'] * 1e-6:g}\n" in text
    assert f"vtrim0 trim0 0 {'{vdd}' if code & 1 else 0}\n" in text
    assert f"vtrim1 trim1 0 {'{vdd}' if code & 2 else 0}\n" in text
    assert f"isink_reference vdd sink_gate {bias['column_sink_ua'] * 1e-6:g}\n" in text
    assert f"\nxsink col sink_gate 0 0 {design.kit.nmos} " in text
    assert f".csparam trim_code={code}\n" in text
    for net in ["rst", "inj", "write_load", "write_input", "read"] + [f"sample{index}" for index in range(10)]:
        assert f"\nv{net} {net} 0 pwl(" in text


def test_injection_step_is_1000_electrons(stimulus):
    # 1.0 by 1.0 um plate, 0.15 um added to each side by the kit model, 2 fF/um2
    capacitance = 2e-15 * 1.15 * 1.15
    step = 1000 * 1.602e-19 / capacitance
    assert stimulus.injection_step_v == pytest.approx(step, rel=0.01)

    levels = [level for _, level in stimulus.lines["INJ"].edges]
    assert len(levels) == 5
    for high, low in zip(levels, levels[1:]):
        assert high - low == pytest.approx(step, rel=0.01)
    assert levels[-1] == pytest.approx(0.0, abs=1e-9)


def test_write_slots_in_documented_order(stimulus):
    lines = stimulus.lines
    slot = stimulus.burst["slot_ns"]
    load_rises, load_falls = edges(lines["WRITE_LOAD"], 1), edges(lines["WRITE_LOAD"], 0)
    input_rises, input_falls = edges(lines["WRITE_INPUT"], 1), edges(lines["WRITE_INPUT"], 0)
    assert edges(lines["RST"], 0) == [stimulus.burst_start_ns]

    for index in range(stimulus.cells):
        start = stimulus.burst_start_ns + index * slot
        sample_rise = edges(lines[f"SAMPLE{index}"], 1)[0]
        sample_fall = edges(lines[f"SAMPLE{index}"], 0)[0]
        assert load_rises[index] == input_rises[index] == start
        assert start < sample_rise < sample_fall < input_falls[index] < load_falls[index]
        assert load_falls[index] + EDGE_NS < start + slot

    injections = [time_ns for time_ns, _ in lines["INJ"].edges[1:]]
    for count, time_ns in enumerate(injections, start=1):
        odd_slot = 2 * count - 1
        assert load_falls[odd_slot] + EDGE_NS <= time_ns
        assert time_ns + EDGE_NS <= stimulus.burst_start_ns + (odd_slot + 1) * slot


def test_read_slots_in_documented_order(stimulus):
    lines = stimulus.lines
    burst = stimulus.burst
    cells = stimulus.cells
    load_rises, load_falls = edges(lines["WRITE_LOAD"], 1)[cells:], edges(lines["WRITE_LOAD"], 0)[cells:]
    input_rises, input_falls = edges(lines["WRITE_INPUT"], 1)[cells:], edges(lines["WRITE_INPUT"], 0)[cells:]
    read_rises, read_falls = edges(lines["READ"], 1), edges(lines["READ"], 0)
    burst_end = stimulus.burst_start_ns + cells * burst["slot_ns"] + burst["reset_after_burst_ns"]
    assert edges(lines["RST"], 1) == [burst_end]
    assert burst_end < stimulus.read_start_ns

    for index in range(cells):
        start = stimulus.read_start_ns + index * burst["read_slot_ns"]
        sample_rise = edges(lines[f"SAMPLE{index}"], 1)[1]
        sample_fall = edges(lines[f"SAMPLE{index}"], 0)[1]
        first = start + burst["read_sample_first_ns"]
        second = start + burst["read_sample_second_ns"]
        assert load_rises[index] == input_rises[index] == start
        assert input_falls[index] + 5.0 == load_falls[index] == start + burst["read_preset_ns"]
        assert load_falls[index] <= read_rises[index] < first < sample_rise < second
        assert second < read_falls[index] and second < sample_fall
        assert sample_fall + EDGE_NS <= start + burst["read_slot_ns"]
    assert stimulus.stop_ns == stimulus.read_start_ns + cells * burst["read_slot_ns"]
