import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from medra import cosim, design, mash, profile

ROOT = Path(__file__).resolve().parent.parent
RATIOS = (29.6, 29.65, 29.452, 28.8, 30.08)
CYCLES = 4096
VDD = 1.2
PERIOD = 8e-9


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    program = tmp_path_factory.mktemp("icarus") / "mash_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program),
               str(ROOT / "tests" / "mash_tb.sv"), str(ROOT / "rtl" / "mash.sv")]
    subprocess.run(command, check=True, timeout=120)
    return program


def icarus(program, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), *plusargs],
                          capture_output=True, text=True, timeout=120)


def rtl_moduli(program, word, cycles):
    result = icarus(program, f"+word={word}", f"+cycles={cycles}")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("modulus")]
    assert len(lines) == cycles
    return np.array([int(value) for _, value in lines])


# rtl against the reference

@pytest.mark.parametrize("ratio", RATIOS)
def test_rtl_matches_reference(testbench, ratio):
    word = mash.word_from_ratio(ratio)
    np.testing.assert_array_equal(rtl_moduli(testbench, word, CYCLES), mash.moduli(word, CYCLES))


@pytest.mark.parametrize("word", [27 << 24 | 1, 30 << 24, 32 << 24 | (1 << 24) - 1])
def test_rtl_matches_reference_at_the_ends(testbench, word):
    np.testing.assert_array_equal(rtl_moduli(testbench, word, CYCLES), mash.moduli(word, CYCLES))


# known answers

@pytest.mark.parametrize("ratio", RATIOS)
def test_mean_is_the_ratio(testbench, ratio):
    word = mash.word_from_ratio(ratio)
    mean, _, _ = mash.statistics(rtl_moduli(testbench, word, CYCLES))
    assert abs(mean - mash.ratio_from_word(word)) <= 1 / CYCLES + 2.0**-24


@pytest.mark.parametrize("ratio", RATIOS)
def test_modulus_range(testbench, ratio):
    word = mash.word_from_ratio(ratio)
    nint = word >> 24
    _, low, high = mash.statistics(rtl_moduli(testbench, word, CYCLES))
    assert nint - 1 <= low and high <= nint + 2
    assert 27 <= low and high <= 32


def test_spread_bottom_stays_within_28_to_31(testbench):
    _, low, high = mash.statistics(rtl_moduli(testbench, mash.word_from_ratio(29.452), CYCLES))
    assert (low, high) == (28, 31)


def test_first_moduli_at_one_half(testbench):
    # worked by hand: the first 23 dither bits are ones
    expected = [29, 30, 30, 29, 29, 30, 30, 29]
    word = mash.word_from_ratio(29.5)
    assert list(mash.moduli(word, 8)) == expected
    assert list(rtl_moduli(testbench, word, 8)) == expected


def test_mean_of_a_quarter_is_not_a_half():
    mean, _, _ = mash.statistics(mash.moduli(mash.word_from_ratio(29.25), CYCLES))
    assert abs(mean - 29.25) <= 1 / CYCLES + 2.0**-24


def test_dither_sequence():
    modulator = mash.Mash()
    bits = []
    for _ in range(200):
        bits.append(modulator.lfsr >> (mash.LFSR_BITS - 1))
        modulator.clock(mash.word_from_ratio(29.6))
    assert bits[:23] == [1] * 23
    assert all(bits[k + 23] == bits[k] ^ bits[k + 5] for k in range(len(bits) - 23))


def test_dither_reaches_the_modulus():
    word = mash.word_from_ratio(29.65)
    plain = mash.Mash()
    plain.lfsr = 0
    undithered = [plain.clock(word) for _ in range(CYCLES)]
    assert list(mash.moduli(word, CYCLES)) != undithered


# modulator fed by the profile's register

@pytest.fixture(scope="module")
def profile_testbench(tmp_path_factory):
    program = tmp_path_factory.mktemp("icarus") / "profile_mash_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "tests" / "cases" / "profile_mash_tb.sv"),
               *(str(ROOT / "rtl" / f"{name}.sv") for name in ("profile", "mash", "synchroniser"))]
    subprocess.run(command, check=True, timeout=120, capture_output=True)
    return program


def rtl_profile_moduli(program, word, step, cycles, start):
    result = icarus(program, f"+ratio={word}", f"+step={step}", f"+cycles={cycles}", f"+start={start}")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [tuple(int(value) for value in line.split()[1:]) for line in result.stdout.splitlines()
            if line.startswith("modulus")]
    assert len(rows) == cycles + 1
    return [word for word, _ in rows], [modulus for _, modulus in rows]


def reference_chain(word, step, cycles, start):
    shape = profile.Profile(word, step, phase=start)
    held = []
    for _ in range(cycles + 1):
        held.append(shape.held)
        shape.clock()
    return held, profile.moduli(word, cycles, step, phase=start)


@pytest.mark.parametrize("ratio, start", [(29.05, 100), (29.05, 3000), (30.08, 1)])
def test_profile_and_modulator_match_the_reference(profile_testbench, ratio, start):
    # 29.05 and 30.08 cross 29.000 and 30.000 twice a profile period
    word, step = mash.word_from_ratio(ratio), profile.step(ratio)
    cycles = design.PROFILE_CYCLES + 200
    words, moduli = rtl_profile_moduli(profile_testbench, word, step, cycles, start)
    assert len({value >> 24 for value in words}) == 2
    held, expected = reference_chain(word, step, cycles, start)
    assert words == held
    assert moduli == expected


def test_unregistered_integer_part_misses_the_rtl(profile_testbench):
    word, step = mash.word_from_ratio(29.05), profile.step(29.05)
    cycles = design.PROFILE_CYCLES
    words, moduli = rtl_profile_moduli(profile_testbench, word, step, cycles, 100)

    # the integer part of the word on the input, with the carries of the word clocked before
    modulator = mash.Mash()
    unregistered = [words[0] >> 24]
    for clocked, present in zip(words[:-1], words[1:]):
        modulator.clock(clocked)
        unregistered.append((present >> 24) + modulator.carry1 + modulator.carry2 - modulator.carry2_last)
    misses = [index for index, (seen, guess) in enumerate(zip(moduli, unregistered)) if seen != guess]
    assert len(misses) == 2

    # and a profile without its output register runs one cycle ahead
    assert profile.moduli(word, cycles, step, phase=101)[1:] != moduli[1:]


def test_integer_part_goes_with_its_own_carries():
    below, whole = (28 << 24) | 0xffffff, 29 << 24
    modulator = mash.Mash()
    assert modulator.modulus(below) == 28
    assert modulator.clock(below) == 29
    assert modulator.modulus(whole) == 29
    assert modulator.clock(whole) == 29


def test_modulus_before_the_first_edge_needs_the_input():
    with pytest.raises(TypeError):
        mash.Mash().modulus()


# garbled input

@pytest.mark.parametrize("word", [-1, 1 << 30, 26 << 24 | 5, 33 << 24, 29.6, "29.6", None, True])
def test_bad_word_is_refused(word):
    with pytest.raises((TypeError, ValueError)):
        mash.check_word(word)


@pytest.mark.parametrize("ratio", [float("nan"), float("inf"), 26.5, 33.0, "29.6"])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(ValueError):
        mash.word_from_ratio(ratio)


@pytest.mark.parametrize("sequence", [[], [29, 30.5], [0, 29, 30], [29, float("nan")], [[29, 30]]])
def test_bad_sequence_is_refused(sequence):
    with pytest.raises(ValueError):
        mash.statistics(sequence)


def test_testbench_without_word_fails(testbench):
    assert icarus(testbench, "+cycles=10").returncode != 0


def test_build_of_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text((ROOT / "rtl" / "mash.sv").read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        cosim.build(tmp_path / "out", source)
    assert not (tmp_path / "out" / "mash.vvp").exists()


@pytest.mark.parametrize("change", [
    {"outputs": ["n0", "n1", "n2", "n3", "n4"]},
    {"outputs": ["n0", "n1", "n2", "n3", "n4", "n4"]},
    {"program": "Build/mash.vvp"},
    {"buffer": "sg13g2_inv_1"},
    {"word": 40 << 24},
    {"reset": "reset"},
    {"reset_n": None},
])
def test_bad_cards_are_refused(change):
    arguments = {"clock": "clock", "outputs": [f"n{bit}" for bit in range(6)],
                 "word": mash.word_from_ratio(29.65), "reset_n": "reset_n"} | change
    with pytest.raises(ValueError):
        cosim.cards(**arguments)


def test_bench_holds_the_cards():
    deck = (ROOT / "benches" / "mash.sp").read_text().splitlines()
    lines = cosim.cards("clock", [f"n{bit}" for bit in range(6)], mash.word_from_ratio(29.65), reset_n="reset_n")
    assert [line for line in lines.splitlines() if line not in deck] == []


# co-simulation in ngspice with the kit's buffers

def cosimulate(where, cycles, waveform, polarity="reset_n", timeout=600, **options):
    pdk_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", where)
    stop = (cycles + 2) * PERIOD + 2e-9
    lines = [
        "mash co-simulation",
        f".param vdd={VDD}",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 3.97n 8n)",
        "xclock clock clock_source vdd vss sg13g2_inv_1",
        f"vreset reset 0 {waveform}",
        cosim.cards("clock", [f"n{bit}" for bit in range(6)], WORD, **{polarity: "reset"}, **options),
        *(f"xload{bit} load{bit} n{bit} vdd vss sg13g2_inv_1" for bit in range(6)),
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.4g} 0 50p",
        "wrdata waves.txt v(clock) " + " ".join(f"v(n{bit})" for bit in range(6)),
        ".endc",
        ".end",
    ]
    (where / "run.sp").write_text("\n".join(lines) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    (where / "run.log").write_text(result.stdout + result.stderr)
    waves = np.loadtxt(where / "waves.txt")
    return waves[:, 0], waves[:, 1], waves[:, 3::2]


def rising_edges(time, voltage, level):
    above = voltage > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampled_moduli(time, clock, bits, delay):
    edges = rising_edges(time, clock, VDD / 2)
    levels = np.array([np.interp(edges + delay, time, bits[:, bit]) for bit in range(6)]).T
    if np.any((levels > 0.2 * VDD) & (levels < 0.8 * VDD)):
        raise ValueError("a modulus bit sits between the rails")
    return edges, (levels > VDD / 2) @ (1 << np.arange(6))


WORD = mash.word_from_ratio(29.452)
RESET_N_RELEASE = "pwl(0 0 14n 0 14.03n {vdd})"
RESET_RELEASE = "pwl(0 {vdd} 14n {vdd} 14.03n 0)"


def check_against_reference(log, time, clock, bits, cycles):
    assert not re.search(r"(?im)error|mismatched|warning", log.read_text())
    edges, moduli = sampled_moduli(time, clock, bits, 1e-9)

    # edges at 4 and 12 ns fall in reset
    assert list(moduli[:2]) == [29, 29]
    np.testing.assert_array_equal(moduli[2:2 + cycles], mash.moduli(WORD, cycles))

    # each change lands within 1 ns after the rising edge and not before it
    for bit in range(6):
        changes = np.concatenate([rising_edges(time, bits[:, bit], VDD / 2),
                                  rising_edges(time, -bits[:, bit], -VDD / 2)])
        changes = changes[changes > edges[0]]
        delays = changes - edges[np.searchsorted(edges, changes) - 1]
        assert np.all((delays > 0) & (delays < 1e-9))


def test_cosimulation_matches_reference(tmp_path):
    program = cosim.build(tmp_path)
    assert program.parent == tmp_path.resolve()
    cycles = 64
    waves = cosimulate(tmp_path, cycles, RESET_N_RELEASE)
    check_against_reference(tmp_path / "run.log", *waves, cycles)


def test_cosimulation_with_active_high_reset(tmp_path):
    cycles = 16
    waves = cosimulate(tmp_path, cycles, RESET_RELEASE, "reset", folder=tmp_path)
    check_against_reference(tmp_path / "run.log", *waves, cycles)


def test_cosimulation_without_reset_fails(tmp_path):
    cosim.build(tmp_path)
    time, clock, bits = cosimulate(tmp_path, 4, "{vdd}")
    _, moduli = sampled_moduli(time, clock, bits, 1e-9)
    with pytest.raises(ValueError):
        mash.statistics(moduli)


def test_cosimulation_without_compiled_logic_fails(tmp_path):
    # ngspice either runs on with the outputs held low or hangs, as the race in the shim falls
    try:
        time, clock, bits = cosimulate(tmp_path, 4, RESET_N_RELEASE, timeout=60, program="missing.vvp")
    except subprocess.TimeoutExpired:
        return
    _, moduli = sampled_moduli(time, clock, bits, 1e-9)
    with pytest.raises(ValueError):
        mash.statistics(moduli)
