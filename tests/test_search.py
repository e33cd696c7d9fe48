# ==============================================================================
# test_search.py       search replay and its parser
# ==============================================================================

import pytest

from scripts.search import SearchError, icarus_runner, parse_search, replay

def linear_ring(code):
    return 2200.0 + 1.0 * code


def test_parse_need_and_done():
    assert parse_search("x\nNEED 256\n") == ("need", 256)
    assert parse_search("DONE code=215 count=2414 fail=0 measurements=10\n") == ("done", 215, 2414, False, 10)
    assert parse_search("DONE code=511 count=2400 fail=1 measurements=10\n")[3] is True


@pytest.mark.parametrize("text", ["", "NEED 600\n", "NEED 1\nNEED 2\n", "DONE code=1 count=x fail=0 measurements=1\n"])
def test_parse_garbled_fails(text):
    with pytest.raises(SearchError):
        parse_search(text)


def test_replay_with_a_fake_search():
    # a fake search that asks for codes 256 and 128, then finishes
    def run(table):
        for code in (256, 128):
            if code not in table:
                return f"NEED {code}\n"
        return "DONE code=128 count=2328 fail=1 measurements=2\n"

    simulated = []

    def simulate(code):
        simulated.append(code)
        return linear_ring(code)

    result, table = replay(run, simulate)
    assert simulated == [256, 128]
    assert result[1] == 128 and table == {256: 2456.0, 128: 2328.0}


def test_replay_stops_at_its_limit():
    with pytest.raises(SearchError):
        replay(lambda table: f"NEED {len(table)}\n", linear_ring, limit=3)


def test_replay_refuses_a_repeated_request():
    with pytest.raises(SearchError):
        replay(lambda table: "NEED 5\n", linear_ring, table={5: 2300.0})


def test_icarus_search_finds_the_nearest_code(tmp_path):
    run = icarus_runner(tmp_path, ".")
    result, table = replay(run, linear_ring)
    assert result[0] == "done"
    assert abs(linear_ring(result[1]) - 2415) <= 1.5
    assert result[3] is False and result[4] == 10
    # the neighbour may repeat a SAR trial, so at most ten codes are simulated
    assert len(table) <= 10
