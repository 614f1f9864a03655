# ==============================================================================
# test_vload.py   Known answers for the vctrl load and feedback delay
# ==============================================================================

import numpy as np
import pytest

from minocta import ringsim, spice, vload
from minocta.measure import MeasureError

R, C1, C2 = 15.21e3, 5.695e-12, 293.6e-15
FREQ = np.logspace(4, 10, 61)


def filter_admittance(freq, r=R, c1=C1, c2=C2):
    s = 2j * np.pi * freq
    return s * c2 + s * c1 / (1 + s * r * c1)


# ------------------------------------------------------------------------------
# Filter fit with the rest of the node
# ------------------------------------------------------------------------------

def test_whole_fit_recovers_the_extra_capacitance():
    alone = vload.fit_filter(FREQ, filter_admittance(FREQ))
    assert alone == pytest.approx((R, C1, C2), rel=1e-4)
    # pump and follower at 1.3 fF with a little off-state conductance, ring at 12.5 fF
    s = 2j * np.pi * FREQ
    ac = filter_admittance(FREQ) + s * 1.3e-15 + 2e-9
    whole = vload.whole_filter(FREQ, ac, 12.5e-15)
    assert whole[2] - alone[2] == pytest.approx(13.8e-15, rel=0.02)
    assert whole[:2] == pytest.approx((R, C1), rel=0.01)
    # a ring twice as large shows as such
    doubled = vload.whole_filter(FREQ, ac, 25e-15)
    assert doubled[2] - alone[2] == pytest.approx(26.3e-15, rel=0.02)


def held(freq, rh, ch):
    s = 2j * np.pi * freq
    return s * ch / (1 + s * rh * ch)


def test_held_capacitor_counts_in_c2_below_its_switch_pole():
    # the monitor's two 20 fF hold capacitors behind 4 kohm of switch, whose
    # pole at 1 GHz bends the admittance past the plain fit's 2%
    ac = filter_admittance(FREQ) + held(FREQ, 4e3, 40e-15)
    assert vload.fit_filter(FREQ, ac) == pytest.approx((R, C1, C2 + 40e-15), rel=0.01)
    # the same capacitor half as large is counted half as large
    smaller = vload.fit_filter(FREQ, filter_admittance(FREQ) + held(FREQ, 8e3, 20e-15))
    assert smaller[2] == pytest.approx(C2 + 20e-15, rel=0.01)


def test_held_capacitor_whose_pole_meets_the_filter_fails():
    # a switch so slow that the hold branch moves with the loop is no C2
    with pytest.raises(MeasureError):
        vload.fit_filter(FREQ, filter_admittance(FREQ) + held(FREQ, 30e3, 300e-15))


def test_fit_holds_a_hot_leak_and_rejects_a_large_one():
    # 16 nS across the filter, as the ff_hot_low crossing shows, is 4% of
    # the admittance at 10 kHz
    leaky = filter_admittance(FREQ) + 16e-9
    assert vload.fit_filter(FREQ, leaky) == pytest.approx((R, C1, C2), rel=1e-3)
    # a leak whose corner lies above the sweep's lowest frequency
    with pytest.raises(MeasureError):
        vload.fit_filter(FREQ, filter_admittance(FREQ) + 2 * np.pi * 3e4 * (C1 + C2))


def test_whole_fit_rejects_short_garbled_or_negative_input():
    y = filter_admittance(FREQ)
    with pytest.raises(MeasureError):
        vload.whole_filter(FREQ[:3], y[:3], 10e-15)
    garbled = y.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        vload.whole_filter(FREQ, garbled, 10e-15)
    with pytest.raises(MeasureError):
        vload.whole_filter(FREQ, y, -10e-15)
    with pytest.raises(MeasureError):
        vload.whole_filter(FREQ, y, float("nan"))
    with pytest.raises(MeasureError):
        vload.fit_filter(FREQ, 2j * np.pi * FREQ * 1e-12)


# ------------------------------------------------------------------------------
# dQ/dV with the ring running
# ------------------------------------------------------------------------------

PERIOD = 250e-12
LEVELS = [0.35, 0.39, 0.37]


def stepped_capacitor(capacitance, leak=0.0, ripple=0.0):
    """Time, current, windows and eighth-period edges of a capacitor on a
    stepped source, with a ripple current that repeats every eighth of a
    period and a leakage LEAK in siemens."""
    time = np.arange(0, 10 * PERIOD, 0.25e-12)
    ends = [(1 + 3 * (k + 1)) * PERIOD for k in range(3)]
    level = np.full_like(time, LEVELS[0])
    for end, (before, after) in zip(ends[:-1], zip(LEVELS, LEVELS[1:])):
        level += (after - before) * 0.5 * (1 + np.tanh((time - end) / 20e-12))
    omega = 2 * np.pi * 8 / PERIOD
    current = capacitance * np.gradient(level, time) + ripple * np.sin(omega * time) + leak * level
    windows = [(end - 2.1 * PERIOD, end) for end in ends]
    edges = np.arange(0.13 * PERIOD, time[-1], PERIOD / 8)
    return time, current, windows, edges


def test_known_capacitor_gives_its_value():
    time, current, windows, edges = stepped_capacitor(12e-15)
    assert vload.ring_capacitance(time, current, LEVELS, windows, edges, 80e-12) == pytest.approx(12e-15, rel=0.005)
    # twice the capacitor reads twice
    time, current, windows, edges = stepped_capacitor(24e-15)
    assert vload.ring_capacitance(time, current, LEVELS, windows, edges, 80e-12) == pytest.approx(24e-15, rel=0.005)
    # a current of the other sign reads negative
    assert vload.ring_capacitance(time, -current, LEVELS, windows, edges, 80e-12) == pytest.approx(-24e-15, rel=0.005)


def test_ripple_and_leakage_are_taken_out():
    # 20 uA of ripple moves 0.4 fC within a cycle, far more than the 0.5 fC step
    time, current, windows, edges = stepped_capacitor(12e-15, leak=2e-6, ripple=20e-6)
    found = vload.ring_capacitance(time, current, LEVELS, windows, edges, 80e-12)
    assert found == pytest.approx(12e-15, rel=0.02, abs=0)
    # without the leakage correction 2 uS would read about 60% high
    spans = [vload.whole_cycles(edges, start, end - 80e-12) for start, end in windows]
    charges = vload.window_charges(time, current, spans)
    plain = vload.charge_capacitance(LEVELS, [(q, 0.0, t) for q, _, t in charges])
    assert plain > 1.3 * 12e-15


def test_charge_reading_rejects_missing_input():
    time, current, windows, edges = stepped_capacitor(12e-15)
    with pytest.raises(MeasureError):
        vload.ring_capacitance(time, current, LEVELS, windows, edges[:2], 80e-12)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        vload.ring_capacitance(time, garbled, LEVELS, windows, edges, 80e-12)
    with pytest.raises(MeasureError):
        vload.ring_capacitance(time, current, LEVELS[:2], windows, edges, 80e-12)
    with pytest.raises(MeasureError):
        vload.window_charges(time, current, [(time[-1] - 1e-12, time[-1] + 1e-12)])
    with pytest.raises(MeasureError):
        vload.charge_capacitance([0.3, 0.3], [(0.0, 0.0, 0.0), (1e-16, 0.0, 1e-9)])


def test_sensed_capacitor_in_ngspice(tmp_path):
    level = ringsim.stepped(0.35, [(1e-9, 0.39), (2e-9, 0.37)], 20e-12)
    deck = f"""* capacitor on the sensed vctrl source
{ringsim.sensed_source(level)}
Cload vctrl 0 10f
Bripple ripple 0 v=0.2*sin(2*3.14159265*32e9*time)
Ccouple ripple vctrl 3f
.tran 0.5p 3e-9 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sensed.dat {ringsim.SENSED}
.endc
.end
"""
    spice.run(deck, tmp_path, "sensed", 3e-9)
    data = spice.read_data(tmp_path / "sensed.dat")
    edges = np.arange(0, 3e-9, 1 / 32e9)
    windows = [(0.3e-9, 1e-9), (1.3e-9, 2e-9), (2.3e-9, 3e-9)]
    value = vload.ring_capacitance(data["time"], data[ringsim.SENSED], LEVELS, windows, edges, 80e-12)
    # the coupling capacitor's far side is held, so it adds to the load
    assert value == pytest.approx(13e-15, rel=0.01)


def test_chords_interpolate_at_their_middles():
    levels = [0.2, 0.3, 0.4, 0.5]
    chords = [10e-15, 12e-15, 16e-15]
    assert vload.chord_capacitance(levels, chords, 0.3) == pytest.approx(11e-15)
    assert vload.chord_capacitance(levels, chords, 0.4) == pytest.approx(14e-15)
    assert vload.chord_capacitance(levels, chords, 0.2) == pytest.approx(10e-15)
    with pytest.raises(MeasureError):
        vload.chord_capacitance(levels, chords, 0.55)
    with pytest.raises(MeasureError):
        vload.chord_capacitance(levels[::-1], chords, 0.3)
    with pytest.raises(MeasureError):
        vload.chord_capacitance(levels, [10e-15, -1e-15, 16e-15], 0.3)


# ------------------------------------------------------------------------------
# Feedback delay
# ------------------------------------------------------------------------------

def square(time, rises, width, vdd=0.7, edge=5e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += 0.5 * (np.tanh((time - rise) / edge) - np.tanh((time - rise - width) / edge))
    return vdd * wave


def feedback_waves(ring_to_tap, tap_to_fb):
    time = np.arange(0, 3e-9, 0.2e-12)
    ring_p = 0.35 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    ring_n = 0.35 - 0.3 * np.sin(2 * np.pi * time / PERIOD)
    # ring rises through zero at every whole period
    taps = np.arange(0, 3e-9, PERIOD) + ring_to_tap
    tap = square(time, taps, PERIOD / 2)
    fb = square(time, [taps[6] + tap_to_fb], 2e-9)
    return time, ring_p, ring_n, tap, fb


def test_feedback_delay_of_known_edges():
    time, ring_p, ring_n, tap, fb = feedback_waves(40e-12, 20e-12)
    delay, to_tap = vload.feedback_delay(time, ring_p, ring_n, tap, fb, 0.7, 0.5e-9)
    assert delay == pytest.approx(60e-12, abs=0.5e-12)
    assert to_tap == pytest.approx(40e-12, abs=0.5e-12)
    time, ring_p, ring_n, tap, fb = feedback_waves(25e-12, 45e-12)
    delay, to_tap = vload.feedback_delay(time, ring_p, ring_n, tap, fb, 0.7, 0.5e-9)
    assert delay == pytest.approx(70e-12, abs=0.5e-12)
    assert to_tap == pytest.approx(25e-12, abs=0.5e-12)


def test_feedback_delay_needs_its_edges():
    time, ring_p, ring_n, tap, fb = feedback_waves(40e-12, 20e-12)
    with pytest.raises(MeasureError):
        vload.feedback_delay(time, ring_p, ring_n, tap, np.zeros_like(fb), 0.7, 0.5e-9)
    with pytest.raises(MeasureError):
        vload.feedback_delay(time, ring_p, ring_n, np.zeros_like(tap), fb, 0.7, 0.5e-9)
    with pytest.raises(MeasureError):
        vload.feedback_delay(time, ring_p, ring_n, tap, fb, 0.7, 2.9e-9)
    # swapped ring inputs put the edge half a period earlier
    delay, _ = vload.feedback_delay(time, ring_n, ring_p, tap, fb, 0.7, 0.5e-9)
    assert delay == pytest.approx(60e-12 + PERIOD / 2, abs=0.5e-12)


def test_feedback_file_without_its_vectors_fails(tmp_path):
    path = tmp_path / "feedback.dat"
    path.write_text(" time v(fb)\n 0 0\n 1e-9 0.7\n")
    with pytest.raises(spice.SimulationError):
        vload.read_feedback_delay(path, 0.7)


def test_admittance_file_without_its_columns_fails(tmp_path):
    path = tmp_path / "vctrl.dat"
    path.write_text(" frequency yre\n 1e4 1e-9\n 1e5 1e-8\n")
    with pytest.raises(spice.SimulationError):
        vload.read_admittance(path)


# ------------------------------------------------------------------------------
# Wires between blocks, as the core places them
# ------------------------------------------------------------------------------

def core_wired_nets():
    lines = (spice.ROOT / "build" / "spice" / "core.sp").read_text().splitlines()
    return {line.split()[1] for line in lines if line.startswith("Cwire_")}


def deck_nets(deck, source_prefixes=("V", "B")):
    """Nets of the deck's instances, less those a source holds."""
    nets, held = set(), set()
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            nets.update(words[1:-1])
        elif words[0][0] in source_prefixes:
            held.add(words[1])
    return nets - held


def wired_nets(deck):
    return {line.split()[1] for line in deck.splitlines() if line.startswith("Cwire_")}


@pytest.mark.parametrize("wire_scale", [1, 2])
def test_decks_carry_the_core_wires(tmp_path, wire_scale):
    corner = spice.locked_corners()["tt"]
    corner.params["wire_scale"] = wire_scale
    decks = [vload.admittance_deck(corner, tmp_path, 0.35, 32, "vctrl"),
             vload.feedback_deck(corner, tmp_path, 41, 0.35, 16, "feedback")]
    for deck in decks:
        missing = (deck_nets(deck) & core_wired_nets()) - wired_nets(deck)
        assert not missing
        assert "{1f*wire_scale}" in deck
    assert {"tap7", "divided", "fb"} <= wired_nets(decks[1])
    # the header carries the scale the wires take
    assert f".param wire_scale={wire_scale}" in (tmp_path / "header.spice").read_text()


def test_a_deck_without_its_wires_is_caught(tmp_path):
    corner = spice.locked_corners()["tt"]
    deck = vload.feedback_deck(corner, tmp_path, 41, 0.35, 16, "feedback")
    stripped = "\n".join(line for line in deck.splitlines() if not line.startswith("Cwire_fb "))
    assert (deck_nets(stripped) & core_wired_nets()) - wired_nets(stripped) == {"fb"}


def test_admittance_run_falls_back_to_shunts_once(tmp_path):
    corner = spice.locked_corners()["tt"]
    decks = []

    def stops_first(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("operating point")

    path = vload.admittance_run(corner, tmp_path, 0.35, 33, "vctrl", run=stops_first)
    assert path == tmp_path / "vctrl.dat"
    assert "rshunt" not in decks[0] and ".option rshunt=1e12" in decks[1]

    # a run that stops with the shunts too fails
    def always_stops(deck, folder, name):
        raise spice.SimulationError("operating point")

    with pytest.raises(spice.SimulationError):
        vload.admittance_run(corner, tmp_path, 0.35, 33, "vctrl", run=always_stops)
