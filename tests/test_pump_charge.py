import math

import numpy as np
import pytest

from orange_sweep import pump_charge as pc
from orange_sweep.pump_charge import ChargeError

T_REF = 8e-9
ICP = 100e-6


def pulses(errors, up=ICP, down=ICP, reset=200e-12, step=1e-12):
    """Pump current of an ideal tri-state PFD: up from ref to the later edge plus the reset pulse,
    down from fb to the same point, both one per period."""
    time = np.arange(0, (len(errors) + 2) * T_REF, step)
    current = np.zeros_like(time)
    refs = T_REF * (1 + np.arange(len(errors)))
    fbs = refs + np.asarray(errors)
    for ref, fb in zip(refs, fbs):
        end = max(ref, fb) + reset
        current += up * ((time >= ref) & (time < end))
        current -= down * ((time >= fb) & (time < end))
    return time, current, refs, fbs


# CHARGE PER EDGE

def test_charge_per_edge_known_answer():
    errors = [100e-12, -300e-12, 0.0, 40e-12]
    time, current, refs, fbs = pulses(errors)
    measured, charges = pc.charge_per_edge(time, current, refs, fbs)
    assert measured == pytest.approx(errors, abs=1e-15)
    assert charges == pytest.approx(ICP * np.array(errors), abs=2 * ICP * 1e-12)


def test_charge_sign_follows_the_late_edge():
    time, current, refs, fbs = pulses([200e-12, -200e-12])
    _, charges = pc.charge_per_edge(time, current, refs, fbs)
    assert charges[0] > 0 > charges[1]


def test_charge_of_unequal_sides():
    # fb late runs the up source for the error, fb early the down sink
    time, current, refs, fbs = pulses([100e-12, -100e-12], up=80e-6, down=120e-6)
    _, charges = pc.charge_per_edge(time, current, refs, fbs)
    assert charges == pytest.approx([8e-15, -12e-15], rel=0.03)


def test_charge_per_edge_rejects_garbled_input():
    time, current, refs, fbs = pulses([100e-12, 0.0])
    with pytest.raises(ValueError):
        pc.charge_per_edge(time, current[:-5], refs, fbs)
    broken = current.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError):
        pc.charge_per_edge(time, broken, refs, fbs)
    with pytest.raises(ValueError):
        pc.charge_per_edge(time, current, refs, [])
    with pytest.raises(ValueError):
        pc.charge_per_edge(time[:-100], current[:-100], refs[:1] + 20 * T_REF, fbs[:1] + 20 * T_REF)
    with pytest.raises(ValueError):
        pc.charge_per_edge(time, current, refs[::-1], fbs)


# GAIN NEAR ZERO

def test_gain_known_answer():
    errors = np.array([-50, -30, -10, 0, 10, 30, 50, 500]) * 1e-12
    charges = 60e-6 * errors + 1e-16
    charges[-1] = 0.0  # far point is outside the fit
    assert pc.charge_gain(errors, charges) == pytest.approx(60e-6, rel=1e-6)


def test_gain_in_both_orders():
    errors = np.array([-50, -20, -5, 0, 5, 20, 50]) * 1e-12
    charges = np.where(errors > 0, 90e-6, 70e-6) * errors
    forward = pc.charge_gain(errors, charges)
    backward = pc.charge_gain(errors[::-1], charges[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 70e-6 < forward < 90e-6


def test_gain_of_a_dead_zone_is_low():
    errors = np.array([-50, -30, -10, 0, 10, 30, 50]) * 1e-12
    charges = ICP * np.sign(errors) * np.maximum(np.abs(errors) - 20e-12, 0)
    assert pc.charge_gain(errors, charges) < 0.8 * ICP


@pytest.mark.parametrize("errors, charges", [
    ([0, 1e-11, 2e-11, 3e-11, 4e-11], [0, 1e-15, 2e-15, 3e-15, 4e-15]),     # one sign only
    ([-2e-11, -1e-11, 0, 1e-11], [-2e-15, -1e-15, 0, 1e-15]),               # too few points
    ([-2e-11, -1e-11, 0, 1e-11, 2e-11], [-2e-15, -1e-15, 0, 1e-15]),        # lengths differ
    ([-2e-11, -1e-11, 0, 1e-11, 2e-11], [-2e-15, math.nan, 0, 1e-15, 2e-15]),
])
def test_gain_rejects_garbled_input(errors, charges):
    with pytest.raises(ValueError):
        pc.charge_gain(errors, charges)


# HELD EVENTS AND CURVE FILE

def test_held_events_take_the_second_of_each_pair():
    programmed = np.array([0, 10e-12, -10e-12])
    errors = np.repeat(programmed, 2) + 1e-13
    charges = np.arange(6.0)
    kept, taken = pc.held_events(errors, charges, programmed)
    assert kept == pytest.approx(programmed + 1e-13)
    assert list(taken) == [1.0, 3.0, 5.0]


def test_held_events_reject_a_missing_or_wrong_event():
    programmed = np.array([0, 10e-12, -10e-12])
    with pytest.raises(ValueError):
        pc.held_events(np.repeat(programmed, 2)[:-1], np.zeros(5), programmed)
    wrong = np.repeat(programmed, 2)
    wrong[3] = 40e-12
    with pytest.raises(ValueError):
        pc.held_events(wrong, np.zeros(6), programmed)


def test_curve_file_round_trip(tmp_path):
    errors = np.array([-50, -20, 0, 20, 50]) * 1e-12
    charges = 80e-6 * errors
    path = tmp_path / "charge_curve.txt"
    pc.write_curve(path, errors, charges, 100e-6)
    read_errors, read_charges = pc.read_curve(path)
    assert read_errors == pytest.approx(errors, rel=1e-3)
    assert pc.charge_gain(read_errors, read_charges) == pytest.approx(80e-6, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1e-11 abc\n" * 5, "-1e-11 1e-15\n-2e-11 2e-15\n0 0\n1e-11 1e-15\n2e-11 2e-15\n",
                                  "-1e-11 nan\n0 0\n1e-11 1e-15\n2e-11 2e-15\n3e-11 3e-15\n"])
def test_garbled_curve_file_fails(tmp_path, text):
    path = tmp_path / "charge_curve.txt"
    path.write_text(text)
    with pytest.raises(ChargeError):
        pc.read_curve(path)


def test_fb_source_places_each_rise_at_its_error():
    line = pc.fb_source(1.8, errors=(0, 100), repeat=1)
    times = [float(point) for point in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(pc.T_START)
    assert times[5] == pytest.approx(pc.T_START + T_REF + 100e-12)
