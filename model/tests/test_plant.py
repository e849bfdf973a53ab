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


@pytest.mark.parametrize("pull", [0.02, -0.02])
def test_pull_moves_frequency(typical, pull):
    plant = held(typical)
    table_frequency = plant.frequency
    plant.pull = pull
    assert plant.frequency == pytest.approx(table_frequency * (1 + pull), rel=1e-12)
    start = plant.time
    events = plant.run_until(start + 1024 / 150e6)
    count = sum(1 for event in events if event[1] == "div")
    expected = table_frequency * (1 + pull) * 1024 / 150e6 / 30
    assert abs(count - expected) <= 1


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


# ---- divider stall, filter start and rails ---------------------------------------
def test_divider_stall_and_release(typical):
    plant = held(typical)
    divided_times(plant, 2)
    plant.stall_divider()
    stalled = plant.run_until(plant.time + 1e-6)
    assert not any(name == "div" for _, name, _ in stalled)
    assert any(name == "ref" for _, name, _ in stalled)

    plant.release_divider()
    released = plant.time
    first, second = divided_times(plant, 2)
    period = plant.modulus / plant.frequency
    assert first - released == pytest.approx(period, rel=1e-6)
    assert second - first == pytest.approx(period, rel=1e-6)


def test_charge_to_vmid(typical):
    plant = Plant(typical, seed=2, edge_jitter=False)
    plant.bias = True
    plant.vstep = -1
    plant.charge_to_vmid()
    assert plant.v1 == plant.v2 == pytest.approx(0.475, abs=1e-12)
    assert plant.vctrl == plant.vmid


def test_vctrl_stays_within_rails(typical):
    # With the divider stalled every reference edge starts an up pulse that
    # no DTC edge ends, so the pump drives vctrl into the upper rail.
    plant, _ = locked(typical)
    plant.stall_divider()
    plant.run_until(plant.time + 5e-6)
    assert plant.vctrl == pytest.approx(1.2, abs=1e-9)
    assert plant.v1 <= 1.2


def test_rail_clamp():
    from model.plant import VDD, _rail
    assert _rail(1.7) == VDD and _rail(-0.3) == 0.0 and _rail(0.6) == 0.6
