"""benches/runner.py: the key of a deck, the slots, the kept runs and the side-by-side jobs."""
import contextlib
import os
import sys
import tempfile
import threading
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import runner  # noqa: E402

RC = """* runner test: an RC charged by a step
V1 in 0 PULSE(0 1 1n 10p 10p 1 2)
R1 in out 1k
C1 out 0 1p
.tran 10p 6n
.control
set num_threads=1
run
wrdata DATAFILE v(out)
.endc
.end
"""



@contextlib.contextmanager
def bench_priority(value):
    """runner.PRIORITY set to value for the block, then put back."""
    saved, runner.PRIORITY = runner.PRIORITY, value
    try:
        yield
    finally:
        runner.PRIORITY = saved

class Key(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.a = os.path.join(self.tmp.name, "a")
        self.b = os.path.join(self.tmp.name, "b")
        os.makedirs(self.a)
        os.makedirs(self.b)

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, folder, name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def deck(self, folder):
        return f'* deck\n.include "{folder}/cells.spice"\nX1 in out x\n.tran 1p 1n\n.end\n'

    def key(self, folder, text=None):
        return runner.deck_key(self.deck(folder) if text is None else text, folder, ["out"])

    def test_same_inputs_in_two_folders_give_one_key(self):
        for folder in (self.a, self.b):
            self.write(folder, "cells.spice", ".subckt x a b\nR1 a b 1k\n.ends\n")
        self.assertEqual(runner.deck_key(self.deck(self.a), self.a, ["out"]),
                         runner.deck_key(self.deck(self.b), self.b, ["out"]))

    def test_an_included_change_changes_the_key(self):
        self.write(self.a, "cells.spice", ".subckt x a b\nR1 a b 1k\n.ends\n")
        self.write(self.b, "cells.spice", ".subckt x a b\nR1 a b 2.5k\n.ends\n")
        self.assertNotEqual(runner.deck_key(self.deck(self.a), self.a, ["out"]),
                            runner.deck_key(self.deck(self.b), self.b, ["out"]))

    def test_comment_lines_of_an_included_file_do_not_count(self):
        self.write(self.a, "cells.spice", "* The cells of bench model\nR1 a b 1k\n")
        self.write(self.b, "cells.spice", "* The cells of bench loop\nR1 a b 1k\n")
        self.assertEqual(runner.deck_key(self.deck(self.a), self.a, ["out"]),
                         runner.deck_key(self.deck(self.b), self.b, ["out"]))

    def test_a_subcircuit_that_the_deck_does_not_reach_does_not_count(self):
        # x is used; y is not: a change in y (a fault in another block) leaves the key
        self.write(self.a, "cells.spice", ".subckt x a b\nR1 a b 1k\n.ends\n.subckt y a b\nR1 a b 1k\n.ends\n")
        self.write(self.b, "cells.spice", ".subckt x a b\nR1 a b 1k\n.ends\n.subckt y a b\nR1 a b 9k\n.ends\n")
        self.assertEqual(self.key(self.a), self.key(self.b))

    def test_a_subcircuit_reached_through_another_counts(self):
        # x uses z (on a continued instance line, with a parameter); a change in z changes the key
        for folder, value in ((self.a, "1k"), (self.b, "2k")):
            self.write(folder, "cells.spice", ".subckt x a b\nX2 a\n+ b z W=1\n.ends\n"
                                              f".subckt z p q\nR1 p q {value}\n.ends\n")
        self.assertNotEqual(self.key(self.a), self.key(self.b))

    def test_top_level_statements_of_an_included_file_count(self):
        for folder, value in ((self.a, "1.8"), (self.b, "1.7")):
            self.write(folder, "cells.spice", f".param vdd={value}\n.subckt x a b\nR1 a b 1k\n.ends\n")
        self.assertNotEqual(self.key(self.a), self.key(self.b))

    def test_an_include_inside_a_subcircuit_fails(self):
        self.write(self.a, "cells.spice", '.subckt x a b\n.include "inner.spice"\n.ends\n')
        with self.assertRaises(runner.RunError):
            self.key(self.a)

    def test_a_subcircuit_with_no_ends_fails(self):
        self.write(self.a, "cells.spice", ".subckt x a b\nR1 a b 1k\n")
        with self.assertRaises(runner.RunError):
            self.key(self.a)

    def test_a_nested_include_counts(self):
        for folder, value in ((self.a, "1k"), (self.b, "2k")):
            self.write(folder, "cells.spice", '.include "inner.spice"\n')
            self.write(folder, "inner.spice", f"R1 a b {value}\n")
        self.assertNotEqual(runner.deck_key(self.deck(self.a), self.a, ["out"]),
                            runner.deck_key(self.deck(self.b), self.b, ["out"]))

    def test_text_and_kept_vectors_count(self):
        self.write(self.a, "cells.spice", "R1 a b 1k\n")
        base = runner.deck_key(self.deck(self.a), self.a, ["out"])
        self.assertNotEqual(base, runner.deck_key(self.deck(self.a).replace("1n", "2n"), self.a, ["out"]))
        self.assertNotEqual(base, runner.deck_key(self.deck(self.a), self.a, ["in"]))

    def test_a_missing_include_fails(self):
        with self.assertRaises(runner.RunError):
            runner.deck_key(self.deck(self.a), self.a, ["out"])

    def test_kit_files_are_named_by_path(self):
        kit = os.path.join(self.tmp.name, "kit")
        os.makedirs(kit)
        old = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = kit
        try:
            text = f'* deck\n.lib "{kit}/models.lib" tt\n.end\n'      # no such file: named, not read
            self.assertEqual(runner.deck_key(text, self.a, ["out"]), runner.deck_key(text, self.b, ["out"]))
        finally:
            if old is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = old


def most_at_once(count, runs, hold):
    """How many of `runs` jobs held one of `count` slots at once, each for `hold` seconds."""
    with tempfile.TemporaryDirectory() as tmp:
        inside, most, lock = [0], [0], threading.Lock()

        def job():
            with runner.Slot(folder=tmp, count=count):
                with lock:
                    inside[0] += 1
                    most[0] = max(most[0], inside[0])
                time.sleep(hold)
                with lock:
                    inside[0] -= 1
        runner.run_all([job] * runs)
        return most[0]


class Slots(unittest.TestCase):
    # these tests hold slots with runs of priority 0; a slot's grace for its process's next run of
    # priority 0 (runner.GRACE) is tested on its own below, and set to none here
    def setUp(self):
        self.grace, runner.GRACE = runner.GRACE, 0

    def tearDown(self):
        runner.GRACE = self.grace

    def test_an_ended_run_of_priority_0_keeps_its_slot_for_its_process(self):
        # one slot; A (priority 0) holds it while a waiter of priority 1 queues; A ends, and B
        # (priority 0, the same process) comes 0.5 s later: B takes the slot within A's grace, the
        # earlier waiter after B; a slot not taken in the grace goes to the waiter once it is over
        runner.GRACE = 1.5
        with tempfile.TemporaryDirectory() as tmp:
            order = []

            def waiter():
                with runner.Slot(folder=tmp, count=1, priority=1):
                    order.append(("waiter", time.monotonic()))
            a = runner.Slot(folder=tmp, count=1, priority=0)
            a.__enter__()
            t = threading.Thread(target=waiter)
            t.start()
            time.sleep(0.5)
            a.__exit__(None, None, None)
            time.sleep(0.5)
            with runner.Slot(folder=tmp, count=1, priority=0):
                order.append(("b", time.monotonic()))
                time.sleep(0.3)
            ended = time.monotonic()
            t.join()
            self.assertEqual([name for name, _ in order], ["b", "waiter"])
            # B's own end kept the slot for its grace too: the waiter took it only after it
            self.assertGreater(order[1][1] - ended, 1.2)

    def test_a_run_of_another_priority_lets_its_slot_go_at_once(self):
        runner.GRACE = 1.5
        with tempfile.TemporaryDirectory() as tmp:
            got = []
            a = runner.Slot(folder=tmp, count=1, priority=2)
            a.__enter__()

            def waiter():
                with runner.Slot(folder=tmp, count=1, priority=3):
                    got.append(time.monotonic())
            t = threading.Thread(target=waiter)
            t.start()
            time.sleep(0.5)
            ended = time.monotonic()
            a.__exit__(None, None, None)
            t.join()
            self.assertLess(got[0] - ended, 0.8)

    def test_one_slot_is_held_by_one_run_at_a_time(self):
        self.assertEqual(most_at_once(1, 3, 0.3), 1)

    def test_two_slots_let_two_run(self):
        self.assertEqual(most_at_once(2, 2, 0.5), 2)

    def queue(self, tmp, count, waiters, hold):
        """Hold all `count` slots, start waiters [(priority, delay)], and return (holders, threads,
        order): order lists the waiters' priorities as each takes a slot."""
        order = []
        holders = [runner.Slot(folder=tmp, count=count, priority=0) for _ in range(count)]
        for h in holders:
            h.__enter__()

        def wait(priority, delay):
            time.sleep(delay)
            with runner.Slot(folder=tmp, count=count, priority=priority):
                order.append(priority)
                time.sleep(hold)
        threads = [threading.Thread(target=wait, args=args) for args in waiters]
        for t in threads:
            t.start()
        return holders, threads, order

    def test_the_first_priority_goes_first(self):
        # one slot, held; a run of priority 7 queues first, then one of priority 1: when the slot is
        # let go, the priority-1 run takes it before the earlier priority-7 one
        with tempfile.TemporaryDirectory() as tmp:
            holders, threads, order = self.queue(tmp, 1, ((7, 0.0), (1, 0.3)), 0.3)
            time.sleep(0.8)
            holders[0].__exit__(None, None, None)
            for t in threads:
                t.join()
            self.assertEqual(order, [1, 7])

    def test_a_freed_slot_goes_to_the_first_priority_of_many_waiters(self):
        # two slots, both held; waiters of priority 7, 1 and 7 queue in that order; one slot is let
        # go: the priority-1 waiter takes it, though an earlier priority-7 waiter is queued too
        with tempfile.TemporaryDirectory() as tmp:
            holders, threads, order = self.queue(tmp, 2, ((7, 0.0), (1, 0.2), (7, 0.4)), 1.0)
            time.sleep(0.8)
            holders[0].__exit__(None, None, None)
            time.sleep(0.6)
            self.assertEqual(order, [1])
            holders[1].__exit__(None, None, None)
            for t in threads:
                t.join()
            self.assertEqual(order, [1, 7, 7])

    def test_a_run_waited_for_moves_up_the_queue(self):
        # one slot, held; A (priority 7) queues first, B (priority 5) next; then a run of priority 1
        # comes to wait for A's deck (raise_to): when the slot is let go, A goes before B
        with tempfile.TemporaryDirectory() as tmp:
            order, lifted = [], [None]
            holder = runner.Slot(folder=tmp, count=1, priority=0)
            holder.__enter__()

            def wait(name, priority, delay, raise_to=None):
                time.sleep(delay)
                with runner.Slot(folder=tmp, count=1, priority=priority, raise_to=raise_to):
                    order.append(name)
                    time.sleep(0.3)
            threads = [threading.Thread(target=wait, args=("A", 7, 0.0, lambda: lifted[0])),
                       threading.Thread(target=wait, args=("B", 5, 0.3))]
            for t in threads:
                t.start()
            time.sleep(0.6)
            lifted[0] = 1
            time.sleep(0.5)
            holder.__exit__(None, None, None)
            for t in threads:
                t.join()
            self.assertEqual(order, ["A", "B"])

    def test_the_waiters_markers_give_the_first_priority(self):
        with tempfile.TemporaryDirectory() as tmp:
            entry = os.path.join(tmp, "abc")
            self.assertIsNone(runner.wanted(entry))
            me = os.getpid()
            for name in (f"abc.want-4-{me}-1", f"abc.want-2-{me}-2", "abc.want-x-y", "abcd.want-0-1-1"):
                open(os.path.join(tmp, name), "w").close()
            dead = 2 ** 22 + 12345            # above the kernel's largest pid: no such process
            open(os.path.join(tmp, f"abc.want-0-{dead}-1"), "w").close()
            self.assertEqual(runner.wanted(entry), 2)
            self.assertFalse(os.path.exists(os.path.join(tmp, f"abc.want-0-{dead}-1")))

    def test_a_bench_s_subprocess_takes_its_priority(self):
        import subprocess
        env = dict(os.environ)
        code = ("import sys; sys.path.insert(0, sys.argv[1]); import runner; runner.set_priority(2);"
                " import subprocess; print(subprocess.run([sys.executable, '-c', 'import sys; sys.path.insert(0, sys.argv[1]);"
                " import runner; print(runner.PRIORITY)', sys.argv[1]], capture_output=True, text=True).stdout.strip())")
        env.pop(runner.PRIORITY_ENV, None)
        got = subprocess.run([sys.executable, "-c", code, os.path.join(ROOT, "benches")], env=env,
                             capture_output=True, text=True)
        self.assertEqual(got.stdout.strip(), "2")
        env[runner.PRIORITY_ENV] = "x"
        bad = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, sys.argv[1]); import runner",
                              os.path.join(ROOT, "benches")], env=env, capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)

    def test_ahead_queues_one_step_earlier(self):
        # one slot, held; a run of the bench's priority 4 queues first, then one of the same bench
        # inside ahead() (3): the second takes the freed slot first; 0 stays 0; outside, the bench's
        with bench_priority(4):
            self.assertEqual(runner.current_priority(), 4)
            with runner.ahead():
                self.assertEqual(runner.current_priority(), 3)
                with runner.ahead():
                    self.assertEqual(runner.current_priority(), 3)
                self.assertEqual(runner.current_priority(), 3)
            self.assertEqual(runner.current_priority(), 4)
            runner.PRIORITY = 0
            with runner.ahead():
                self.assertEqual(runner.current_priority(), 0)
            runner.PRIORITY = 4
            with tempfile.TemporaryDirectory() as tmp:
                order = []
                holder = runner.Slot(folder=tmp, count=1, priority=0)
                holder.__enter__()

                def wait(name, first, delay):
                    time.sleep(delay)
                    with contextlib.ExitStack() as stack:
                        if first:
                            stack.enter_context(runner.ahead())
                        with runner.Slot(folder=tmp, count=1):
                            order.append(name)
                            time.sleep(0.3)
                threads = [threading.Thread(target=wait, args=("later", False, 0.0)),
                           threading.Thread(target=wait, args=("ahead", True, 0.3))]
                for t in threads:
                    t.start()
                time.sleep(0.8)
                holder.__exit__(None, None, None)
                for t in threads:
                    t.join()
                self.assertEqual(order, ["ahead", "later"])

    def test_run_all_inside_ahead_runs_its_jobs_ahead(self):
        with bench_priority(4):
            jobs = [runner.current_priority, runner.current_priority]
            self.assertEqual(runner.run_all(jobs), [4, 4])
            with runner.ahead():
                self.assertEqual(runner.run_all(jobs), [3, 3])
                with runner.ahead(False):
                    self.assertEqual(runner.run_all(jobs), [4, 4])
                self.assertEqual(runner.run_all(jobs), [3, 3])
            self.assertEqual(runner.run_all(jobs), [4, 4])

    def test_a_place_holds_back_later_priorities_while_slots_are_free(self):
        # one slot, free; a place of priority 1 (another bench preparing its first deck) is in the
        # queue: a run of priority 3 waits behind it, and takes the slot once the place goes
        with tempfile.TemporaryDirectory() as tmp:
            os.makedirs(os.path.join(tmp, "queue"))
            place = os.path.join(tmp, "queue", f"1-{time.time():017.6f}-{os.getpid()}-place")
            open(place, "w").close()
            got = []

            def wait():
                with runner.Slot(folder=tmp, count=1, priority=3):
                    got.append(time.monotonic())
            t = threading.Thread(target=wait)
            began = time.monotonic()
            t.start()
            time.sleep(0.8)
            self.assertEqual(got, [])
            os.remove(place)
            t.join()
            self.assertGreater(got[0] - began, 0.7)

    def test_hold_place_writes_a_ticket_that_the_first_run_takes_away(self):
        with bench_priority(1):
            with tempfile.TemporaryDirectory() as tmp:
                path = runner.hold_place(folder=tmp)
                self.assertTrue(os.path.basename(path).startswith("1-"))
                self.assertTrue(path.endswith(f"-{os.getpid()}-place"))
                self.assertTrue(os.path.exists(path))
                with runner.Slot(folder=tmp, count=1):
                    self.assertFalse(os.path.exists(path))
                again = runner.hold_place(folder=tmp)
                runner.drop_place()
                self.assertFalse(os.path.exists(again))

    def test_earlier_queued_and_wait_for_first(self):
        with bench_priority(3):
            with tempfile.TemporaryDirectory() as tmp:
                queue = os.path.join(tmp, "queue")
                os.makedirs(queue)
                self.assertFalse(runner.earlier_queued(tmp))
                dead = 2 ** 22 + 12345            # above the kernel's largest pid: no such process
                open(os.path.join(queue, f"1-{time.time():017.6f}-{dead}-place"), "w").close()
                open(os.path.join(queue, f"3-{time.time():017.6f}-{os.getpid()}-1"), "w").close()
                open(os.path.join(queue, f"5-{time.time():017.6f}-{os.getpid()}-1"), "w").close()
                self.assertFalse(runner.earlier_queued(tmp))
                waited = runner.wait_for_first(folder=tmp, limit=0.6)
                self.assertGreaterEqual(waited, 0.6)
                open(os.path.join(queue, f"2-{time.time():017.6f}-{os.getpid()}-place"), "w").close()
                self.assertTrue(runner.earlier_queued(tmp))
                self.assertLess(runner.wait_for_first(folder=tmp, limit=5), 1.0)

    def test_a_bad_priority_fails(self):
        for bad in (-1, 10, 2.5, "1"):
            with self.assertRaises(runner.RunError):
                runner.Slot(count=1, priority=bad)


class RunAll(unittest.TestCase):
    def test_results_in_order(self):
        def late(x):
            time.sleep(0.2 if x == 0 else 0)
            return x * 10
        self.assertEqual(runner.run_all([lambda x=x: late(x) for x in range(3)]), [0, 10, 20])

    def test_a_failure_is_raised_after_all_end(self):
        done = []

        def bad():
            raise ValueError("bad")

        def slow():
            time.sleep(0.3)
            done.append(1)
        with self.assertRaises(ValueError):
            runner.run_all([bad, slow])
        self.assertEqual(done, [1])


class RunDeck(unittest.TestCase):
    # slots of the test's own, not the machine's (whose queue a running sign-off may hold)
    def setUp(self):
        self.slots = tempfile.TemporaryDirectory()
        runner.SLOT_FOLDER = self.slots.name

    def tearDown(self):
        runner.SLOT_FOLDER = None
        self.slots.cleanup()

    def test_a_run_is_kept_and_taken_again(self):
        with tempfile.TemporaryDirectory() as tmp:
            cache = os.path.join(tmp, "cache")
            first, second = os.path.join(tmp, "first"), os.path.join(tmp, "second")
            os.makedirs(first)
            os.makedirs(second)
            a = runner.run_deck("rc", RC, first, ["out"], cache=cache)
            b = runner.run_deck("rc", RC, second, ["out"], cache=cache)
            with open(a) as one, open(b) as two:
                self.assertEqual(one.read(), two.read())
            with open(os.path.join(first, "rc.log")) as log:
                self.assertNotIn("kept from an earlier run", log.read())
            with open(os.path.join(second, "rc.log")) as log:
                self.assertIn("kept from an earlier run", log.read())
            # the RC's final value: 1 V through 1 kohm into 1 pF, 5 ns (5 time constants) after the step
            with open(b) as handle:
                last = float(handle.read().split()[-1])
            self.assertAlmostEqual(last, 1 - 2.718281828 ** -5, delta=0.01)

    def test_a_second_data_file_is_kept_too(self):
        # a deck that writes DATAFILE and DATAFILE.ac (as the block benches' passives deck does)
        two = RC.replace("wrdata DATAFILE v(out)", "wrdata DATAFILE v(out)\nwrdata DATAFILE.ac v(in)")
        with tempfile.TemporaryDirectory() as tmp:
            cache = os.path.join(tmp, "cache")
            first, second = os.path.join(tmp, "first"), os.path.join(tmp, "second")
            os.makedirs(first)
            os.makedirs(second)
            runner.run_deck("rc", two, first, ["out"], cache=cache)
            runner.run_deck("rc", two, second, ["out"], cache=cache)
            for folder in (first, second):
                self.assertTrue(os.path.getsize(os.path.join(folder, "rc.dat.ac")) > 0)
            with open(os.path.join(first, "rc.dat.ac")) as one, open(os.path.join(second, "rc.dat.ac")) as other:
                self.assertEqual(one.read(), other.read())
            self.assertEqual(sorted(runner.outputs(os.path.join(second, "rc.dat"))), ["", ".ac"])

    def test_a_failed_run_fails_and_is_not_kept(self):
        for bad in (RC.replace("R1 in out 1k", "X1 in out nosuchcell"),     # an error
                    RC.replace("R1 in out 1k", "R1 in out")):               # a line dropped, and run on
            with tempfile.TemporaryDirectory() as tmp:
                cache = os.path.join(tmp, "cache")
                with self.assertRaises(runner.RunError):
                    runner.run_deck("bad", bad, tmp, ["out"], cache=cache)
                kept = [f for _, _, files in os.walk(cache) for f in files if f == "done"]
                self.assertEqual(kept, [])

    def test_a_half_kept_run_is_run_again(self):
        with tempfile.TemporaryDirectory() as tmp:
            cache = os.path.join(tmp, "cache")
            runner.run_deck("rc", RC, tmp, ["out"], cache=cache)
            dats = [os.path.join(d, f) for d, _, files in os.walk(cache) for f in files if f == "run.dat"]
            self.assertEqual(len(dats), 1)
            with open(dats[0], "w") as handle:
                handle.write("1 2\n")          # a run cut short: its size no longer matches 'done'
            again = os.path.join(tmp, "again")
            os.makedirs(again)
            runner.run_deck("rc", RC, again, ["out"], cache=cache)
            with open(os.path.join(again, "rc.log")) as log:
                self.assertNotIn("kept from an earlier run", log.read())


if __name__ == "__main__":
    unittest.main()
