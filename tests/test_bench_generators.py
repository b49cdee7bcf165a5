# ------------------------------------------------------------------------------
# test_bench_generators.py   generated decks against their ICW tables
# ------------------------------------------------------------------------------
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "gen" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["hold", "droop", "transfer_power_up"])
def test_committed_deck_is_generated(name):
    assert load(name).deck() == (ROOT / "benches" / f"{name}.sp").read_text()


def level_at(deck, source, time_ns):
    """Level of a PWL ICW source at a time, with tc = 200 ns and tr = 1 ns."""
    line = re.search(rf"^{source} .*?pwl\((.*?)\)", deck.replace("\n+ ", " "), re.M | re.S).group(1)
    tokens = line.split()
    points = []
    for at, value in zip(tokens[::2], tokens[1::2]):
        at = at.strip("{}").replace("*tc", "*200").replace("+tr", "+1")
        points.append((eval(at), value))
    level = points[0][1]
    for at, value in points:
        if at <= time_ns:
            level = value
    return level


def test_hold_table_reads_and_writes():
    hold = load("hold")
    deck = hold.deck()
    # A is written from +10 uA in cycle 2 and read in cycles 4, 16 and 19
    assert hold.TABLE[2][1] == 10 and "w_a" in hold.TABLE[2][0]
    for cycle in (4, 16, 19):
        assert level_at(deck, "vs7", cycle * 200 + 100) == "{vdd}"
        assert level_at(deck, "vread", cycle * 200 + 100) == "1"
    # B is written from -10 then +10 uA, and never selected in M's cycles
    assert hold.TABLE[3][1] == -10 and hold.TABLE[18][1] == 10
    for cycle in range(6, 16):
        assert level_at(deck, "vs8", cycle * 200 + 100) == "0"
    # the park marks fall in idle cycles after the clear and after each sign
    for mark in ("park_none", "park_plus", "park_minus"):
        assert hold.TABLE[hold.MARKS[mark]][0] == []
    assert [row[1] for row in hold.TABLE[20:25]] == [10] * 5
    assert [row[1] for row in hold.TABLE[26:33]] == [-10] * 7


def test_droop_reads_are_five_microseconds_apart():
    droop = load("droop")
    reads = droop.READS
    assert (reads["a_after"] - reads["a_before"]) * 200 == 5200
    assert (reads["b_after"] - reads["b_before"]) * 200 == 5200
    cases = dict(droop.CASES)
    assert cases["mixed"]["a"] == 10 and cases["mixed"]["b"] == -10
    assert set(cases["plus"].values()) == {10} and set(cases["minus"].values()) == {-10}



def test_transfer_power_up_sweeps_run_both_ways():
    transfer = load("transfer_power_up")
    deck = transfer.deck()
    writes_a = [row[1] for row in transfer.TABLE if "w_a" in row[0] and "s_b" not in row[0]]
    writes_f = [row[1] for row in transfer.TABLE if "w_f" in row[0] and "s_b" not in row[0]]
    assert writes_a == [-10, -5, 0, 5, 10]
    assert writes_f == [10, 5, 0, -5, -10]
    # every write is read back in the next cycle from the register it wrote
    for number, row in enumerate(transfer.TABLE):
        if row[2]:
            written = transfer.TABLE[number - 1][0]
            assert "s_" + written[1][-1] in row[0]
            assert level_at(deck, "vs" + str(7 if written[1] == "w_a" else 12), number * 200 + 100) == "{vdd}"
            assert level_at(deck, "vread", number * 200 + 100) == "1"
    # the controller idles before the reset, and every source counts from t0
    assert ".param tidle = 2u" in deck
    for line in re.findall(r"^v\w+ \w+ 0 pwl\(.*?\).*$", deck.replace("\n+ ", " "), re.M):
        assert line.endswith("td={t0}")



@pytest.mark.parametrize("name", ["park_loop", "fine_loop"])
def test_committed_loop_deck_is_generated(name):
    assert load("park_loop").deck(name) == (ROOT / "benches" / f"{name}.sp").read_text()


def test_loop_decks_break_their_own_driver():
    park_loop = load("park_loop")
    park, fine = park_loop.deck("park_loop"), park_loop.deck("fine_loop")
    assert "xdut   xbias.vref_r sense park " in park and "cc_side=40u" in park
    assert "xdut   xbias.vref_r sense vref " in fine and "cc_side=72u" in fine
    # the driver under test owns its output, the bias block drives the other line
    assert "zinap_bias" in park and " park_bias " in park
    assert " vref_bias " in fine
    # every memory ends in phase A with its gates free for the reset
    reset = " ".join(line for case in park_loop.FINE_CASES for line in case[3])
    for register in "abcdef":
        assert f"rpin_{register}_gf = 1e15" in reset
    assert "rpin_m_gf = 1e15" in reset
    # each case's plot is the first of its two AC runs
    for number in range(len(park_loop.FINE_CASES)):
        assert f"-ac{2 * number + 1}.v(vref)" in fine
    for number in range(len(park_loop.PARK_CASES)):
        assert f"-ac{2 * number + 1}.v(park)" in park
