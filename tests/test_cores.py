import threading
import time

import pytest

from kobus import cores


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("KOBUS_CORE_POOL", str(tmp_path / "pool"))
    return tmp_path / "pool"


def hold_together(jobs, seconds=0.3, count=1):
    def one():
        with cores.slots(count, "test"):
            time.sleep(seconds)

    threads = [threading.Thread(target=one) for _ in range(jobs)]
    started = time.time()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return time.time() - started


def most(pool):
    return cores.most_at_once((pool / "log").read_text().splitlines())


def test_one_core_runs_jobs_one_after_another(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "1")
    elapsed = hold_together(3)
    assert elapsed >= 0.85
    assert most(pool) == (1, 3)


def test_two_cores_run_two_jobs_at_once(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "2")
    elapsed = hold_together(2)
    assert elapsed < 0.55
    assert most(pool) == (2, 2)


def test_many_short_jobs_give_a_balanced_log(pool, monkeypatch):
    # jobs far shorter than a millisecond, as a failed import or a quick probe can be
    monkeypatch.setenv("KOBUS_CORES", "2")
    hold_together(40, seconds=0)
    held, takes = most(pool)
    assert takes == 40 and 1 <= held <= 2


def test_wide_job_waits_for_all_its_cores(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "3")
    with cores.slots(2, "narrow"):
        done = []
        waiting = threading.Thread(target=lambda: done.append(hold_together(1, 0.05, count=2)))
        waiting.start()
        time.sleep(0.5)
        assert not done
    waiting.join()
    assert most(pool)[0] <= 3


def test_a_job_asks_for_no_more_than_the_pool(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "2")
    with cores.slots(5, "wide") as count:
        assert count == 2


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_bad_core_count_fails(monkeypatch, text):
    monkeypatch.setenv("KOBUS_CORES", text)
    with pytest.raises(cores.PoolError):
        cores.size()


def test_no_cores_asked_fails(pool):
    with pytest.raises(cores.PoolError):
        with cores.slots(0):
            pass


@pytest.mark.parametrize("lines, expected", [
    (["1 +1 10 a", "2 +2 11 b", "3 -1 10 a", "4 +1 12 c", "5 -2 11 b", "6 -1 12 c"], (3, 3)),
    (["1 +1 10 a", "2 -1 10 a", "3 +2 11 b", "4 +2 12 c", "5 -2 11 b", "6 -2 12 c"], (4, 3)),
    (["1 +2 11 b", "3 -2 11 b", "5 +1 12 c", "6 -1 12 c"], (2, 2)),
])
def test_most_at_once_known_logs(lines, expected):
    assert cores.most_at_once(lines) == expected


def test_log_is_read_in_the_order_it_was_written():
    # a job shorter than the stamps' millisecond: its give shares its take's stamp
    assert cores.most_at_once(["5.000 +1 10 a", "5.000 -1 10 a"]) == (1, 1)
    assert cores.most_at_once(["5.000 +1 10 a", "5.000 -1 10 a", "5.000 +1 11 b", "5.000 -1 11 b"]) == (1, 2)
    # a take written before another job's give overlaps it, whatever the stamps say
    assert cores.most_at_once(["2 +1 10 a", "1 +1 11 b", "3 -1 10 a", "3 -1 11 b"]) == (2, 2)
    # a give written before its take fails even with a later stamp
    with pytest.raises(cores.PoolError):
        cores.most_at_once(["2 -1 10 a", "1 +1 10 a"])


@pytest.mark.parametrize("lines", [
    [], ["1 +1 10 a"], ["1 -1 10 a", "2 +1 10 a"], ["1 *1 10 a", "2 -1 10 a"], ["x +1 10 a", "2 -1 10 a"],
    ["1 +0 10 a"], ["1 +1"] + ["2 -"],
])
def test_garbled_or_unbalanced_log_fails(lines):
    with pytest.raises(cores.PoolError):
        cores.most_at_once(lines)


def test_command_line_fails_without_a_log(tmp_path, capsys):
    assert cores.main(["cores", "most", str(tmp_path / "none")]) == 1


def test_command_line_holds_cores_for_a_command(pool, monkeypatch, capsys):
    monkeypatch.setenv("KOBUS_CORES", "2")
    assert cores.main(["cores", "hold", "2", "true"]) == 0
    assert cores.main(["cores", "hold", "1", "false"]) == 1
    assert cores.main(["cores", "most"]) == 0
    assert "most cores held at once: 2 of 2 (2 jobs)" in capsys.readouterr().out


# ranks

def queue_behind(pool, holder_seconds, waiters):
    """One job holds the only core; waiters (name, rank) ask one after another. Returns the order served."""
    order = []
    release = threading.Event()

    def hold():
        with cores.slots(1, "holder"):
            release.wait(5)

    def wait(name, rank):
        with cores.slots(1, name, rank=rank):
            order.append(name)

    holder = threading.Thread(target=hold)
    holder.start()
    time.sleep(0.3)
    threads = []
    for name, rank in waiters:
        thread = threading.Thread(target=wait, args=(name, rank))
        thread.start()
        threads.append(thread)
        time.sleep(0.3)
    time.sleep(holder_seconds)
    release.set()
    for thread in [holder, *threads]:
        thread.join(10)
    return order


def test_a_higher_rank_is_served_first_whenever_it_asked(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "1")
    assert queue_behind(pool, 0.1, [("low", 0), ("high", 2)]) == ["high", "low"]
    assert queue_behind(pool, 0.1, [("high", 2), ("low", 0)]) == ["high", "low"]


def test_one_rank_is_served_in_the_order_of_asking(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "1")
    assert queue_behind(pool, 0.1, [("first", 1), ("second", 1), ("third", 1)]) == ["first", "second", "third"]


def test_rank_comes_from_the_environment(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "1")
    monkeypatch.setenv("KOBUS_RANK", "3")
    assert queue_behind(pool, 0.1, [("explicit", 2), ("inherited", None)]) == ["inherited", "explicit"]


def test_ticket_of_a_dead_job_is_passed_over_and_removed(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "1")
    queue = pool / "queue"
    queue.mkdir(parents=True)
    stale = queue / f"0-{0:020d}-1-1"
    stale.write_text("")
    with cores.slots(1, "alive", rank=0):
        pass
    assert not stale.exists()


def test_wide_job_gives_back_its_cores_to_a_higher_rank(pool, monkeypatch):
    monkeypatch.setenv("KOBUS_CORES", "2")
    served = []
    release = threading.Event()

    def hold():
        with cores.slots(1, "holder"):
            release.wait(5)

    def wide():
        with cores.slots(2, "wide", rank=0):
            served.append("wide")

    def urgent():
        with cores.slots(1, "urgent", rank=2):
            served.append("urgent")

    threads = [threading.Thread(target=hold), threading.Thread(target=wide), threading.Thread(target=urgent)]
    threads[0].start()
    time.sleep(0.3)
    threads[1].start()
    time.sleep(0.5)
    threads[2].start()
    threads[2].join(3)
    assert served == ["urgent"]
    release.set()
    for thread in threads:
        thread.join(5)
    assert served == ["urgent", "wide"]
    assert most(pool)[0] <= 2


@pytest.mark.parametrize("text", ["10", "high", "-1"])
def test_bad_rank_fails(pool, monkeypatch, text):
    monkeypatch.setenv("KOBUS_RANK", text)
    with pytest.raises(cores.PoolError):
        with cores.slots(1):
            pass


# average held

@pytest.mark.parametrize("lines, expected", [
    # 1 core for 2 s and 2 cores for 2 s over 3 s
    (["0 +1 10 a", "1 +2 11 b", "2 -1 10 a", "3 -2 11 b"], (2.0, 3.0)),
    # 2 cores for 3 s and 1 core for 1 s inside them
    (["0 +2 11 b", "1 +1 10 a", "2 -1 10 a", "3 -2 11 b"], (7 / 3, 3.0)),
    # 4 cores for 1 s, then none for 3 s
    (["10 +4 12 c", "11 -4 12 c", "14 +1 13 d", "14 -1 13 d"], (1.0, 4.0)),
])
def test_average_held_known_logs(lines, expected):
    average, span = cores.average_held(lines)
    assert average == pytest.approx(expected[0]) and span == pytest.approx(expected[1])


@pytest.mark.parametrize("lines", [[], ["1 +1 10 a"], ["1 +1 10 a", "1 -1 10 a"], ["1 +1 10 a", "x -1 10 a"],
                                   ["1 -1 10 a", "2 +1 10 a"]])
def test_average_of_a_garbled_unbalanced_or_empty_log_fails(lines):
    with pytest.raises(cores.PoolError):
        cores.average_held(lines)


def test_command_line_prints_the_average(tmp_path, capsys):
    log = tmp_path / "log"
    log.write_text("0 +1 10 a\n1 +2 11 b\n2 -1 10 a\n3 -2 11 b\n")
    assert cores.main(["cores", "most", str(log)]) == 0
    assert "2.00 held on average over 3 s" in capsys.readouterr().out


def test_flow_asks_at_the_flow_rank():
    text = (cores.Path(__file__).resolve().parent.parent / "flow/run.sh").read_text()
    assert f"KOBUS_RANK={cores.FLOW_RANK} " in text
    assert cores.FLOW_RANK > cores.LANE_RUN_RANK > cores.LANE_BLOCKS_RANK > 0


def test_check_runs_the_tests_and_the_drawn_line_at_the_top_rank():
    text = (cores.Path(__file__).resolve().parent.parent / "Makefile").read_text()
    assert text.count(f"KOBUS_RANK={cores.TOP_RANK} ") == 2


def test_waiting_jobs_block_rather_than_poll(pool, monkeypatch):
    # 100 jobs waiting 2 s for the one core: polling the queue five times a second cost 0.44 to 0.56 CPU s
    # on the machine of the slower whole check, blocking on the ticket ahead 0.004
    monkeypatch.setenv("KOBUS_CORES", "1")
    release = threading.Event()

    def holder():
        with cores.slots(1, "holder", rank=9):
            release.wait()

    def waiter():
        with cores.slots(1, "waiter"):
            pass

    first = threading.Thread(target=holder)
    first.start()
    time.sleep(0.3)
    waiting = [threading.Thread(target=waiter) for _ in range(100)]
    for thread in waiting:
        thread.start()
    time.sleep(0.5)
    before = time.process_time()
    time.sleep(2)
    spent = time.process_time() - before
    release.set()
    first.join()
    for thread in waiting:
        thread.join()
    assert spent < 0.1
    assert most(pool) == (1, 101)
