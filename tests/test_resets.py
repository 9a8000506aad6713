"""Tests of benches/resets.py on rst and p1 waveforms with known release times."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "resets.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.8
US = 1e-6
NS = 1e-9

# p1 rises 30 ns after each clk edge and falls 480 ns after it, as clkgen drives it
P1_RISE = 30 * NS
P1_FALL = 480 * NS


def p1_points(stop):
    points = [(0.0, 0.0)]
    clock = 0
    while clock * US + P1_FALL + NS < stop:
        start = clock * US
        points += [
            (start + P1_RISE, 0.0), (start + P1_RISE + NS, VDD),
            (start + P1_FALL, VDD), (start + P1_FALL + NS, 0.0),
        ]
        clock += 1
    points.append((stop, 0.0))
    return points


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(path, rst, stop, vdd=VDD):
    """rst as (time, volts) corners; p1 and vdd are added on one time axis."""
    p1 = [(time, value * vdd / VDD) for time, value in p1_points(stop)]
    times = sorted({time for time, _ in rst + p1 if 0 <= time <= stop})
    lines = [" time v(xcore.rst) v(xcore.p1) v(vdd)"]
    for time in times:
        lines.append(f" {time:.10e} {level(rst, time):.6e} {level(p1, time):.6e} {vdd:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def high_until(release, stop, vdd=VDD, extra=()):
    """rst high from 0, falling over 1 ns from release, low to stop."""
    return [(0.0, vdd), *extra, (release, vdd), (release + NS, 0.0), (stop, 0.0)]


def run(path, *resets):
    args = [sys.executable, str(SCRIPT), str(path)]
    for reset in resets:
        args += ["--reset", *reset]
    result = subprocess.run(args, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def old_peak_pct(rst, stop):
    """What the decks' meas lines measured: the largest rst from 10 ns after its first fall."""
    falls = [t0 for (t0, v0), (t1, v1) in zip(rst, rst[1:]) if v0 > VDD / 2 >= v1]
    start = falls[0] + 10 * NS
    return 100 * max(value for time, value in rst if time >= start) / VDD


# Start over 2.3 us: reset clocks at 3 and 4 us, clock 0 at 5 us, the run ends at 10 us
CONVERT = ("2.3u", "2", "10u")
EXPECTED = 5 * US + P1_RISE + NS / 2


def test_release_on_time_passes(tmp_path):
    path = write(tmp_path / "on_time.txt", high_until(EXPECTED + 2 * NS, 10.5 * US), 10.5 * US)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    values = figures(stdout)
    assert values["rst_release_ns"] == pytest.approx(2.5, abs=0.01)
    assert values["rst_hold_pct"] == pytest.approx(100, abs=1e-6)
    assert values["rst_peak_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shift, release", [(-4, -3.5), (-6, -5.5), (6, 6.5)])
def test_release_near_the_tolerance(tmp_path, shift, release):
    path = write(tmp_path / "near.txt", high_until(EXPECTED + shift * NS, 10.5 * US), 10.5 * US)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    values = figures(stdout)
    assert values["rst_release_ns"] == pytest.approx(release, abs=0.01)
    assert values["rst_hold_pct"] == pytest.approx(100 if shift > -5 else 0, abs=1e-6)


def test_release_one_p1_edge_early_fails(tmp_path):
    # the latch lets go on p1's fall in the last reset clock, 4.48 us in place of 5.03 us
    rst = high_until(4 * US + P1_FALL, 10.5 * US)
    path = write(tmp_path / "early.txt", rst, 10.5 * US)
    assert old_peak_pct(rst, 10.5 * US) < 10
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    values = figures(stdout)
    assert values["rst_release_ns"] == pytest.approx(-550, abs=0.1)
    assert values["rst_hold_pct"] == pytest.approx(0, abs=1e-6)
    assert values["rst_peak_pct"] == pytest.approx(0, abs=1e-6)


def test_release_one_clock_late(tmp_path):
    path = write(tmp_path / "late.txt", high_until(EXPECTED + US, 10.5 * US), 10.5 * US)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    values = figures(stdout)
    assert values["rst_release_ns"] == pytest.approx(1000.5, abs=0.01)
    assert values["rst_hold_pct"] == pytest.approx(100, abs=1e-6)
    assert values["rst_peak_pct"] == pytest.approx(100, abs=1e-6)


def test_dip_during_reset(tmp_path):
    dip = ((4.2 * US, VDD), (4.2 * US + NS, 1.2), (4.21 * US, 1.2), (4.21 * US + NS, VDD))
    path = write(tmp_path / "dip.txt", high_until(EXPECTED, 10.5 * US, extra=dip), 10.5 * US)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    values = figures(stdout)
    assert values["rst_hold_pct"] == pytest.approx(100 * 1.2 / VDD, abs=1e-3)
    assert values["rst_release_ns"] == pytest.approx(0.5, abs=0.01)


def test_rise_after_release_against_its_own_supply(tmp_path):
    vdd = 1.71
    bump = ((8 * US, 0.0), (8 * US + NS, 0.171), (8.01 * US, 0.171), (8.01 * US + NS, 0.0))
    rst = high_until(EXPECTED, 10.5 * US, vdd=vdd)
    rst = rst[:-1] + list(bump) + rst[-1:]
    path = write(tmp_path / "bump.txt", rst, 10.5 * US, vdd=vdd)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    assert figures(stdout)["rst_peak_pct"] == pytest.approx(10, abs=1e-3)


def test_rise_after_the_run_is_not_counted(tmp_path):
    rst = high_until(EXPECTED, 10.2 * US)[:-1] + [(10.1 * US, 0.0), (10.1 * US + NS, VDD), (10.5 * US, VDD)]
    path = write(tmp_path / "next.txt", rst, 10.5 * US)
    status, stdout, _ = run(path, CONVERT)
    assert status == 0
    assert figures(stdout)["rst_peak_pct"] == pytest.approx(0, abs=1e-6)


# Two resets: the second asked for over 12.3 us, released on p1 of 14 us
SECOND = 14 * US + P1_RISE + NS / 2


def two_resets(path, first_shift, second_shift, first_dip=None, second_dip=None):
    rise = 12 * US + P1_RISE + 2 * NS
    rst = [(0.0, VDD)]
    if first_dip is not None:
        rst += [(4.2 * US, VDD), (4.2 * US + NS, first_dip), (4.21 * US, first_dip), (4.21 * US + NS, VDD)]
    rst += [(EXPECTED + first_shift, VDD), (EXPECTED + first_shift + NS, 0.0), (rise, 0.0), (rise + NS, VDD)]
    if second_dip is not None:
        rst += [(13.2 * US, VDD), (13.2 * US + NS, second_dip), (13.21 * US, second_dip), (13.21 * US + NS, VDD)]
    rst += [(SECOND + second_shift, VDD), (SECOND + second_shift + NS, 0.0), (19.5 * US, 0.0)]
    return write(path, rst, 19.5 * US)


def run_two(path):
    status, stdout, _ = run(path, CONVERT, ("11.3u", "2", "19u"))
    assert status == 0
    return figures(stdout)


@pytest.mark.parametrize("first, second, worst", [(3, -4, -4), (-4, 3, -4), (4, -3, 4), (-3, 4, 4)])
def test_worst_release_of_two(tmp_path, first, second, worst):
    values = run_two(two_resets(tmp_path / "two.txt", first * NS, second * NS))
    assert values["rst_release_ns"] == pytest.approx(worst + 0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.3, 1.5), (1.5, 1.3)])
def test_lowest_hold_of_two(tmp_path, first, second):
    values = run_two(two_resets(tmp_path / "two.txt", 0, 0, first, second))
    assert values["rst_hold_pct"] == pytest.approx(100 * 1.3 / VDD, abs=1e-3)


def test_second_reset_never_taken(tmp_path):
    rst = high_until(EXPECTED, 19.5 * US)
    path = write(tmp_path / "no_second.txt", rst, 19.5 * US)
    status, _, stderr = run(path, CONVERT, ("11.3u", "2", "19u"))
    assert status != 0
    assert "rst does not fall" in stderr


# Inputs that must fail

def test_missing_file(tmp_path):
    status, _, stderr = run(tmp_path / "absent.txt", CONVERT)
    assert status != 0
    assert "cannot read" in stderr


def test_garbled_file():
    status, _, stderr = run(CASES / "rst_garbled.txt", ("0.1u", "1", "2u"))
    assert status != 0
    assert "does not parse" in stderr


def test_missing_p1(tmp_path):
    path = tmp_path / "no_p1.txt"
    path.write_text(" time v(xcore.rst) v(vdd)\n 0 1.8 1.8\n 1e-6 0 1.8\n")
    status, _, stderr = run(path, CONVERT)
    assert status != 0
    assert "lacks the columns p1" in stderr


def test_run_too_short(tmp_path):
    path = write(tmp_path / "short.txt", high_until(EXPECTED, 7 * US), 7 * US)
    status, _, stderr = run(path, CONVERT)
    assert status != 0
    assert "no data" in stderr


def test_too_few_clocks(tmp_path):
    path = write(tmp_path / "few.txt", high_until(EXPECTED, 10.5 * US), 10.5 * US)
    status, _, stderr = run(path, ("2.3u", "9", "20u"))
    assert status != 0
    assert "p1 rises" in stderr


def test_rst_stuck_high(tmp_path):
    path = write(tmp_path / "stuck.txt", [(0.0, VDD), (10.5 * US, VDD)], 10.5 * US)
    status, _, stderr = run(path, CONVERT)
    assert status != 0
    assert "rst does not fall" in stderr


def test_time_out_of_order(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(rst) v(p1) v(vdd)\n 0 1.8 0 1.8\n 2e-6 1.8 0 1.8\n 1e-6 1.8 0 1.8\n")
    status, _, stderr = run(path, CONVERT)
    assert status != 0
    assert "does not increase" in stderr


def test_unreadable_reset_clocks(tmp_path):
    path = write(tmp_path / "on_time.txt", high_until(EXPECTED, 10.5 * US), 10.5 * US)
    status, _, stderr = run(path, ("2.3u", "two", "10u"))
    assert status != 0
    assert "count" in stderr
