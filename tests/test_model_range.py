import concurrent.futures
import csv
import importlib.util
import pathlib

import pytest

import kagen

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_range"

spec = importlib.util.spec_from_file_location("model_range", ROOT / "studies" / "model_range" / "model_range.py")
model_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_range)


def committed(kit):
    with open(ROOT / "studies" / "model_range" / f"{kit}.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {row["device"]: row for row in csv.DictReader(lines)}


STUDY = committed("sky130")
DEVICES = sorted(model_range.KITS["sky130"]["devices"])


# reading the bins

def test_bins_are_read_in_nm():
    assert model_range.bins(CASES / "two_bins.spice", "made_up_nfet") == [
        (150, 1000, 420, 100000), (1000, 20000, 420, 100000)]


def test_adjacent_bins_leave_no_hole():
    assert model_range.holes(model_range.bins(CASES / "two_bins.spice", "made_up_nfet")) == []


def test_gap_between_bins_is_a_hole():
    assert model_range.holes(model_range.bins(CASES / "gap.spice", "made_up_nfet")) == [(1000, 2000, 420, 100000)]


def test_bin_without_lmax_is_refused():
    with pytest.raises(model_range.StudyError, match="a bin of made_up_nfet has no lmax"):
        model_range.bins(CASES / "no_lmax.spice", "made_up_nfet")


def test_model_without_bins_is_refused():
    with pytest.raises(model_range.StudyError, match="made_up_nfet has no model bins"):
        model_range.bins(CASES / "no_bins.spice", "made_up_nfet")


def test_unknown_model_is_refused():
    with pytest.raises(model_range.StudyError, match="has no subcircuit nokit_nfet"):
        model_range.bins(CASES / "two_bins.spice", "nokit_nfet")


def test_missing_model_file_is_refused():
    with pytest.raises(FileNotFoundError):
        model_range.bins(CASES / "absent.spice", "made_up_nfet")


def test_deck_keeps_every_digit():
    text = model_range.deck("sky130", "sky130_fd_pr__nfet_01v8", "n", "ss", [(1010005, 18805)], -40)
    assert "xm0 d g 0 0 sky130_fd_pr__nfet_01v8 w=1010.005 l=18.805" in text.splitlines()
    assert ".temp -40" in text.splitlines()


def test_unknown_kit_is_refused():
    with pytest.raises(model_range.StudyError, match="kit = 'nokit' has no model range table"):
        model_range.kit_table("nokit")


# the least largest length over failing bins, in both orders

def fake_study(monkeypatch, thresholds, dead=None):
    """bins of two_bins.spice, where a size simulates up to the length that thresholds gives for (w, process),
    except for lengths in the dead interval"""
    monkeypatch.setitem(model_range.KITS, "fake", {
        "bins": str(CASES / "two_bins.spice"), "devices": {"made_up": ("made_up_nfet", "n")}})

    def simulate(kit, model, polarity, process, sizes):
        for w, l in sizes:
            if l > thresholds.get((w, process), 10 ** 9) or (dead and dead[0] < l <= dead[1]):
                return False, f"Fatal: at w {w} l {l} {process}"
        return True, ""

    monkeypatch.setattr(model_range, "simulate", simulate)
    return model_range.study("fake", "made_up", 420, 150)


@pytest.mark.parametrize("narrow, wide", [(12000, 15000), (15000, 12000)])
def test_least_threshold_wins(monkeypatch, narrow, wide):
    result = fake_study(monkeypatch, {(420, "ss"): narrow, (100000, "ff"): wide})
    assert result["l_largest"] == min(narrow, wide)
    assert (result["limit_w"], result["limit_process"]) == ((420, "ss") if narrow < wide else (100000, "ff"))


def test_threshold_just_past_a_grid_step(monkeypatch):
    assert fake_study(monkeypatch, {(420, "tt"): 12003})["l_largest"] == 12000


@pytest.mark.parametrize("order", [1, -1])
def test_widest_and_longest_bins_win(monkeypatch, order):
    boxes = [(150, 1000, 420, 5000), (150, 1000, 5000, 100000), (1000, 20000, 420, 100000)][::order]
    monkeypatch.setattr(model_range, "bins", lambda path, model: boxes)
    result = fake_study(monkeypatch, {})
    assert (result["w_least"], result["w_largest"], result["l_least"], result["l_bins"]) == (420, 100000, 150, 20000)


def test_no_failure_keeps_the_bins(monkeypatch):
    result = fake_study(monkeypatch, {})
    assert (result["l_largest"], result["limit"]) == (20000, "every bin simulates at every process")


def test_failure_at_the_short_end_is_refused(monkeypatch):
    with pytest.raises(model_range.StudyError, match="fails at the short end of a bin, w = 420 nm, l = 1005 nm"):
        fake_study(monkeypatch, {(420, "tt"): 15000}, dead=(1000, 1010))


def test_failure_past_the_limit_is_no_fault(monkeypatch):
    assert fake_study(monkeypatch, {(420, "tt"): 600}, dead=(1000, 1010))["l_largest"] == 600


# the kit table against the study and the kit's models

@pytest.mark.parametrize("device", DEVICES)
def test_kit_table_follows_the_study(device):
    recipe = kagen.kit("sky130").device(device)
    row = STUDY[device]
    assert recipe.model == row["model"]
    assert recipe.w_model == (int(row["w_least"]) / 1000, int(row["w_largest"]) / 1000)
    assert recipe.l_model == (int(row["l_least"]) / 1000, int(row["l_largest"]) / 1000)


@pytest.mark.parametrize("device", DEVICES)
def test_study_follows_the_model_bins(device):
    row = STUDY[device]
    boxes = model_range.bins(model_range.KITS["sky130"]["bins"], row["model"])
    assert model_range.holes(boxes) == []
    assert int(row["w_least"]) == min(box[2] for box in boxes)
    assert int(row["w_largest"]) == max(box[3] for box in boxes)
    assert int(row["l_least"]) == min(box[0] for box in boxes)
    assert int(row["l_bins"]) == max(box[1] for box in boxes)
    assert int(row["l_largest"]) <= int(row["l_bins"])


# ngspice at the edges: the largest size simulates and one grid step more does not

def edges():
    cases = []
    for device in DEVICES:
        row = STUDY[device]
        w_largest, l_least, l_largest = int(row["w_largest"]), int(row["l_least"]), int(row["l_largest"])
        w_limit = int(row["limit_w"]) if row["limit_w"] else w_largest
        process = row["limit_process"] or "tt"
        cases += [(device, "tt", 27, w_largest, l_least, True), (device, "tt", 27, w_largest + 5, l_least, False)]
        cases += [(device, process, temperature, w_limit, l_largest, True) for temperature in (-40, 27, 85)]
        cases += [(device, process, 27, w_limit, l_largest + 5, False)]
    return cases


EDGES = edges()


@pytest.fixture(scope="module")
def simulated():
    def run(case):
        device, process, temperature, w, l, _ = case
        model, polarity = model_range.KITS["sky130"]["devices"][device]
        return model_range.simulate("sky130", model, polarity, process, [(w, l)], temperature)

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        return dict(zip(EDGES, pool.map(run, EDGES)))


@pytest.mark.parametrize("case", EDGES, ids=lambda case: "{}-{}-{}C-w{}-l{}".format(*case[:5]))
def test_edge_in_ngspice(simulated, case):
    passed, said = simulated[case]
    assert passed == case[5], said
