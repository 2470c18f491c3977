"""Known-answer tests of the channel bench's figures."""

import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import channel_post  # noqa: E402

VDD = 1.8
HEADER = " ".join(channel_post.COLUMNS)


def synthetic(offset=0.3e-3, tau=0.2e-6, second_done=13.5e-6, gain_error=5e-3, supply=180e-6,
              done_in_sleep=False, points=5251, end=21e-6, untrimmed=1.2e-3, wait_cycles=4,
              first_out=0.2, second_out=0.2, sleep_out=0.2, third_done=18.9e-6, refreshed=-0.1e-3,
              codes=(31, 31, 30)):
    """EN high 1 to 7.2 us, 8.3 to 16 us and from 16.5 us; after each DONE, OUT settles exponentially
    from 0.2 V towards REF + 16 * 40 mV + gain_error (twice gain_error after the refresh). CAL rises
    0.5 us after each of the first two enables, waits wait_cycles of 0.2 us, and AMP then pulses once
    every three cycles. OUT sits at first_out from 1.3 to 1.4 us, at second_out from 8.6 to 8.7 us and
    at sleep_out in the first sleep. M - P is untrimmed in the wait phase and other values around it,
    offset after the first DONE, three times offset in the second enable and refreshed in the third,
    so that each window is told apart. The trim code is codes[k] from the k-th enable on."""
    rows = [HEADER]
    final = 0.2 + 16 * 0.04 + gain_error
    for index in range(points):
        time = end * index / (points - 1)
        first = 1e-6 <= time < 7.2e-6
        second = 8.3e-6 <= time < 16e-6
        third = time >= 16.5e-6
        en = VDD if first or second or third else 0.0
        done_from = 6e-6 if first else second_done if second else third_done if third else None
        high = done_from is not None and time >= done_from
        done = VDD if high or (done_in_sleep and 7.2e-6 <= time < 8.3e-6) else 0.0
        target = final + gain_error if third else final
        out = target - (target - 0.2) * math.exp(-(time - done_from) / tau) if high else 0.2
        if 1.3e-6 <= time < 1.4e-6:
            out = first_out
        elif 8.6e-6 <= time < 8.7e-6:
            out = second_out
        elif 7.2e-6 <= time < 8.3e-6:
            out = sleep_out

        enable = 1e-6 if first else 8.3e-6 if second else None
        cal = amp = 0.0
        if enable is not None and not high:
            cal_from = enable + 0.5e-6
            settle_from = cal_from + wait_cycles * 0.2e-6
            cal = VDD if time >= cal_from else 0.0
            since = time - settle_from + 1e-12
            if 0 <= since < 6 * 0.6e-6 and 0.2e-6 <= since % 0.6e-6 < 0.5e-6:
                amp = VDD
        if first and not high:
            wait_from = 1.5e-6
            settle_from = wait_from + wait_cycles * 0.2e-6
            m_minus_p = 5 * untrimmed if time < wait_from else untrimmed if time <= settle_from else -2 * untrimmed
        else:
            m_minus_p = refreshed if third else 3 * offset if second else offset
        code = codes[2] if time >= 16.5e-6 else codes[1] if time >= 8.3e-6 else codes[0]
        trim = [VDD if code >> bit & 1 else 0.0 for bit in range(5, -1, -1)]
        rows.append(" ".join(f"{value:.12g}" for value in
                             (time, en, done, out, 0.2, 0.42, 0.38, 0.4 + m_minus_p, 0.4, -supply, cal, amp, *trim)))
    return "\n".join(rows) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "channel.txt"
        path.write_text(text)
        return channel_post.figures(channel_post.read_table(path), VDD)


class KnownAnswers(unittest.TestCase):
    def test_figures(self):
        result = run(synthetic())
        self.assertAlmostEqual(result["offset_mv"], 0.3, delta=0.005)
        self.assertAlmostEqual(result["vout_error_mv"], 5.0, delta=0.05)
        self.assertAlmostEqual(result["active_ua"], 180.0, places=6)
        self.assertAlmostEqual(result["first_done_us"], 5.0, delta=0.005)
        self.assertAlmostEqual(result["second_done_us"], 5.2, delta=0.005)
        # band 0.2 % of 0.845 V, from a 0.645 V step: t = tau ln(0.645 / 0.00169)
        expected = 5.2 + 0.2 * math.log(0.645 / (0.002 * 0.845))
        self.assertAlmostEqual(result["wakeup_us"], expected, delta=0.01)

    def test_refresh(self):
        result = run(synthetic())
        self.assertAlmostEqual(result["refresh_done_us"], 2.4, delta=0.005)
        self.assertAlmostEqual(result["refresh_offset_mv"], -0.1, delta=0.005)
        self.assertEqual(result["refresh_code_step"], -1)
        expected = 2.4 + 0.2 * math.log(0.65 / (0.002 * 0.85))
        self.assertAlmostEqual(result["refresh_wakeup_us"], expected, delta=0.01)
        raised = run(synthetic(codes=(31, 29, 31), refreshed=0.2e-3))
        self.assertEqual(raised["refresh_code_step"], 2)
        self.assertAlmostEqual(raised["refresh_offset_mv"], 0.2, delta=0.005)
        # the second enable's figures come from before the second sleep, not from the end of the run
        self.assertAlmostEqual(result["vout_error_mv"], 5.0, delta=0.05)
        self.assertAlmostEqual(result["offset_mv"], 0.3, delta=0.005)

    def test_output_before_done(self):
        for first_out, second_out in ((1.5, 0.02), (0.02, 1.5)):
            result = run(synthetic(first_out=first_out, second_out=second_out, sleep_out=1.7))
            self.assertAlmostEqual(result["out_max_before_done_v"], 1.5, places=9)
            self.assertAlmostEqual(result["out_min_before_done_v"], 0.02, places=9)
        quiet = run(synthetic(sleep_out=1.7))
        self.assertAlmostEqual(quiet["out_max_before_done_v"], 0.2, places=9)

    def test_sign_and_scale(self):
        negative = run(synthetic(offset=-0.3e-3, gain_error=-5e-3))
        self.assertAlmostEqual(negative["offset_mv"], -0.3, delta=0.005)
        self.assertAlmostEqual(negative["vout_error_mv"], -5.0, delta=0.05)
        slow = run(synthetic(tau=0.2e-6))
        fast = run(synthetic(tau=0.1e-6))
        self.assertAlmostEqual(slow["wakeup_us"] - 5.2, 2 * (fast["wakeup_us"] - 5.2), delta=0.02)

    def test_untrimmed_offset(self):
        result = run(synthetic(untrimmed=1.2e-3))
        self.assertAlmostEqual(result["offset_untrimmed_mv"], 1.2, delta=1e-6)
        self.assertAlmostEqual(result["offset_mv"], 0.3, delta=0.005)
        negative = run(synthetic(untrimmed=-0.7e-3))
        self.assertAlmostEqual(negative["offset_untrimmed_mv"], -0.7, delta=1e-6)
        doubled = run(synthetic(untrimmed=2.4e-3))
        self.assertAlmostEqual(doubled["offset_untrimmed_mv"], 2 * result["offset_untrimmed_mv"], delta=1e-6)
        self.assertNotAlmostEqual(doubled["offset_untrimmed_mv"], 1.2, delta=0.5)

    def test_settles_before_done_counts_from_done(self):
        result = run(synthetic(tau=1e-9))
        self.assertAlmostEqual(result["wakeup_us"], 5.2, delta=0.02)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(channel_post.BenchError):
            channel_post.read_table("/nonexistent/channel.txt")

    def test_missing_column(self):
        text = synthetic().replace("v(done)", "v(other)", 1)
        with self.assertRaises(channel_post.BenchError):
            run(text)

    def test_garbled_line(self):
        lines = synthetic().split("\n")
        lines[50] = lines[50].replace("e", "x", 1) + " junk"
        with self.assertRaises(channel_post.BenchError):
            run("\n".join(lines))

    def test_nan(self):
        lines = synthetic().split("\n")
        fields = lines[60].split()
        fields[3] = "nan"
        lines[60] = " ".join(fields)
        with self.assertRaises(channel_post.BenchError):
            run("\n".join(lines))

    def test_out_of_band_at_the_end(self):
        lines = synthetic().rstrip("\n").split("\n")
        fields = lines[-1].split()
        fields[3] = "0.9"
        lines[-1] = " ".join(fields)
        with self.assertRaises(channel_post.BenchError):
            run("\n".join(lines) + "\n")

    def test_search_never_ends(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(second_done=17e-6))

    def test_refresh_never_ends(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(third_done=21.5e-6))

    def test_full_search_in_place_of_a_refresh(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(third_done=16.5e-6 + 4.8e-6, end=23e-6, points=5751))

    def test_refresh_too_short(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(third_done=17.0e-6))

    def test_two_enables_fail(self):
        lines = synthetic().rstrip("\n").split("\n")
        for number in range(1, len(lines)):
            fields = lines[number].split()
            if float(fields[0]) >= 16e-6:
                fields[1] = "0"
            lines[number] = " ".join(fields)
        with self.assertRaises(channel_post.BenchError):
            run("\n".join(lines) + "\n")

    def test_done_through_sleep(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(done_in_sleep=True))

    def test_search_too_short(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(second_done=9e-6))

    def test_wait_phase_missing(self):
        with self.assertRaises(channel_post.BenchError):
            run(synthetic(wait_cycles=0))

    def test_cal_never_rises(self):
        text = synthetic()
        lines = text.rstrip("\n").split("\n")
        for number in range(1, len(lines)):
            fields = lines[number].split()
            fields[10] = "0"
            lines[number] = " ".join(fields)
        with self.assertRaises(channel_post.BenchError):
            run("\n".join(lines) + "\n")

    def test_main_fails_on_garbage(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "channel.txt"
            path.write_text("time v(en)\n1 2\n")
            self.assertEqual(channel_post.main([str(path), "1.8"]), 1)


if __name__ == "__main__":
    unittest.main()
