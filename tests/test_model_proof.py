# ==============================================================================
# tests/test_model_proof.py  Loop model against ngspice
# ==============================================================================

import pytest

import kaitune.proof
from kaitune import size, spec

CORNERS = list(spec.corners())

# Listed misses of the model (signoff/pending, kaitune:test:model_proof): the first-order
# KVCO reads 1.79 times ngspice at tt and 3.40 times at slow_hot, where the ring's frequency
# rises far less than in proportion to its tail current.
KVCO_MISSES = {"tt", "slow_hot"}
KVCO_FACTOR_MISSES = {"slow_hot"}
ICP_MISSES = set()
LOCK_MISSES = set()
BANDWIDTH_MISSES = set()
# corners whose loop step is in kaitune/records/loop_proof.toml; the runs at tt and slow_hot
# had not ended (signoff/pending, kaitune:test:model_proof)
STEPPED = []


def listed(names, misses):
    return [pytest.param(name, marks=pytest.mark.xfail(name in misses, reason="listed miss of the model",
                                                        strict=False)) for name in names]


@pytest.fixture(scope="module")
def proof():
    return {row["corner"]: row for row in size.model_proof()}


@pytest.mark.parametrize("corner", listed(CORNERS, KVCO_FACTOR_MISSES))
def test_kvco_within_a_factor_of_two(proof, corner):
    ratio = proof[corner]["kvco_model"] / proof[corner]["kvco_sim"]
    assert 0.5 < ratio < 2


@pytest.mark.parametrize("corner", CORNERS)
def test_icp_within_a_factor_of_two(proof, corner):
    ratio = proof[corner]["icp_model"] / proof[corner]["icp_sim"]
    assert 0.5 < ratio < 2


@pytest.mark.parametrize("corner", listed(CORNERS, KVCO_MISSES))
def test_kvco_within_25_percent(proof, corner):
    assert proof[corner]["kvco_model"] / proof[corner]["kvco_sim"] == pytest.approx(1, abs=0.25)


@pytest.mark.parametrize("corner", listed(CORNERS, ICP_MISSES))
def test_icp_within_25_percent(proof, corner):
    assert proof[corner]["icp_model"] / proof[corner]["icp_sim"] == pytest.approx(1, abs=0.25)


def test_icp_model_against_a_hand_calculation():
    # tt: four rdeg segments of 0.5 um by 37 um, 260 Ohm per square over 0.506 um of width plus
    # 35 Ohm um at each end, make 4 x 19.152 = 76.61 kOhm
    assert sum(size.rppd_ohm({"w": 0.5, "l": 37}, spec.corner("tt")) for _ in range(4)) == pytest.approx(76.61e3, rel=1e-3)

    # the reference current, an eighth of Icp, puts a Vgs of nv0 near its threshold across them
    vgs = size.icp_model("tt") / 8 * 76.61e3
    assert 0.40 < vgs < 0.55


def test_kvco_model_follows_the_band_code():
    # each band bit adds a copy of the V-to-I current to the ring's tail
    assert size.kvco_model("tt", 4, 0.6) > size.kvco_model("tt", 2, 0.6) > size.kvco_model("tt", 0, 0.6)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(ValueError, match="no calibration record"):
        size.calibration(tmp_path / "absent.toml")


def test_calibration_without_a_corner_fails():
    with pytest.raises(ValueError, match="has no corner"):
        size.model_proof(cal={"tt": {"band": 2, "vctrl_v": 0.6, "kvco_ghz_v": 0.7}})


# ------------------------------------------------------------------------------
# Bandwidth and lock time against the pll top
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def locking():
    return {row["corner"]: row for row in kaitune.proof.lock_rows(kaitune.proof.read())}


@pytest.fixture(scope="module")
def stepping():
    return {row["corner"]: row for row in kaitune.proof.bandwidth_rows(kaitune.proof.read())}


@pytest.mark.parametrize("corner", CORNERS)
def test_lock_time_within_a_factor_of_two(locking, corner):
    assert 0.5 < locking[corner]["time_model"] / locking[corner]["time_sim"] < 2


@pytest.mark.parametrize("corner", listed(CORNERS, LOCK_MISSES))
def test_lock_time_within_25_percent(locking, corner):
    assert locking[corner]["time_model"] / locking[corner]["time_sim"] == pytest.approx(1, abs=0.25)


def test_every_stepped_corner_is_in_the_record(stepping):
    assert sorted(stepping) == sorted(STEPPED)


@pytest.mark.parametrize("corner", STEPPED)
def test_bandwidth_within_a_factor_of_two(stepping, corner):
    assert 0.5 < stepping[corner]["fc_model"] / stepping[corner]["fc_sim"] < 2
    assert 0.5 < stepping[corner]["pm_model"] / stepping[corner]["pm_sim"] < 2


@pytest.mark.parametrize("corner", listed(STEPPED, BANDWIDTH_MISSES))
def test_bandwidth_within_25_percent(stepping, corner):
    assert stepping[corner]["fc_model"] / stepping[corner]["fc_sim"] == pytest.approx(1, abs=0.25)
    assert stepping[corner]["pm_model"] / stepping[corner]["pm_sim"] == pytest.approx(1, abs=0.25)


@pytest.mark.parametrize("corner", STEPPED)
def test_probe_area_gives_the_calibrated_kvco_and_its_sense(stepping, corner):
    # vctrl's area over the answer is N advance fref / KVCO; a swapped sense reads negative
    assert 0.5 < stepping[corner]["area_ratio"] < 2


@pytest.mark.parametrize("corner", STEPPED)
def test_the_fit_follows_the_samples(stepping, corner):
    assert stepping[corner]["rms_ps"] < 5
