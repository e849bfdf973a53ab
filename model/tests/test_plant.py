# ============================================================================
# test_plant.py           event-driven plant
# ============================================================================
import pytest

from model import band_search
from model.plant import Plant


def held(params, band=16, jitter=False):
    plant = Plant(params, seed=2, edge_jitter=jitter)
    plant.bias = True
    plant.hold = True
    plant.band = band
    plant.run_until(3e-6)
    return plant


def test_count_under_hold(typical):
    plant = held(typical)
    start = plant.time
    events = plant.run_until(start + 1024 / 150e6)
    count = sum(1 for event in events if event[1] == "div")
    expected = plant.table.frequency(16, plant.vmid) * 1024 / 150e6 / 30
    assert abs(count - expected) <= 1
    assert plant.vctrl == pytest.approx(0.575, abs=1e-4)


def test_vstep_moves_vmid(typical):
    plant = held(typical)
    plant.vstep = 1
    plant.run_until(plant.time + 1e-6)
    assert plant.vctrl == pytest.approx(0.675, abs=1e-3)


def divided_times(plant, count):
    times = []
    while len(times) < count:
        time, name, _ = plant.next_event()
        if name == "div":
            times.append(time)
    return times


def test_modulus_taken_after_edge(typical):
    plant = held(typical)
    divided_times(plant, 2)
    plant.p = 15
    first, second = divided_times(plant, 2)
    f = plant.frequency
    assert second - first == pytest.approx(31 / f, rel=1e-6)


def test_dtc_delay(typical):
    plant = held(typical)
    divided_times(plant, 1)
    plant.code = 200
    divided = divided_times(plant, 1)[0]
    while True:
        time, name, _ = plant.next_event()
        if name == "dtc":
            break
    expected = 200 * typical["dtc"]["lsb_s"] + typical["dtc"]["inl_s"][200]
    assert time - divided == pytest.approx(expected, abs=1e-15)


def locked(typical, btrim=32):
    plant = held(typical)
    plant.band = band_search.search(plant.table, 4.5e9, 150e6, plant.vmid)
    plant.run_until(8e-6)
    plant.reset_pfd_divider()
    plant.hold = False
    plant.btrim = btrim
    events = plant.run_until(plant.time + 12e-6)
    return plant, events


def test_closed_loop_locks_at_offset(typical):
    plant, _ = locked(typical)
    errors = [error for _, error in plant.pfd_errors[-100:]]
    lock_point = -typical["pump"]["offset_c"] / typical["pump"]["gain_a"]
    assert sum(errors) / len(errors) == pytest.approx(lock_point, abs=1.5e-12)
    assert max(abs(e - lock_point) for e in errors) < 3e-12


@pytest.mark.parametrize("btrim, ones", [(32, 0), (63, 1)])
def test_bbpd_sign(typical, btrim, ones):
    _, events = locked(typical, btrim)
    decisions = [value for _, name, value in events[-400:] if name == "bbpd"]
    assert decisions and all(value == ones for value in decisions)
