import subprocess
from pathlib import Path

import pytest

from medra import design, mash, profile

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
RTL = ROOT / "rtl"


def compile_bench(folder, bench, *modules):
    program = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(BENCH / f"{bench}.sv"),
               *(str(RTL / f"{module}.sv") for module in modules)]
    subprocess.run(command, check=True, timeout=120, capture_output=True)
    return program


def icarus(program, **plusargs):
    result = subprocess.run(["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


# spread profile against medra.profile

@pytest.fixture(scope="module")
def profile_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("profile"), "profile_tb", "profile", "synchroniser")


def rtl_words(program, word, step, cycles, **plusargs):
    lines = icarus(program, ratio=word, step=step, cycles=cycles, **plusargs)
    centre = [int(line.split()[1]) for line in lines if line.startswith("centre")]
    rows = [tuple(int(value) for value in line.split()[1:]) for line in lines if line.startswith("word")]
    assert len(centre) == 1 and len(rows) == cycles
    return centre[0], rows


def from_first_step(rows):
    """Words from the cycle whose phase reads 1: the word register trails the phase by one cycle."""
    start = next(index for index, (_, phase) in enumerate(rows) if phase == 1)
    return [word for word, _ in rows[start:]]


@pytest.mark.parametrize("ratio", [29.6, 28.8, 29.05, 30.08, 30.0])
def test_profile_matches_model(profile_bench, ratio):
    word, step = mash.word_from_ratio(ratio), profile.step(ratio)
    cycles = 2 * design.PROFILE_CYCLES + 300
    centre, rows = rtl_words(profile_bench, word, step, cycles)
    words = from_first_step(rows)
    assert len(words) > 2 * design.PROFILE_CYCLES
    assert words == profile.words(word, len(words), step)


def test_profile_crosses_the_integer(profile_bench):
    # at 30.08 the whole depth takes the word below 30, so NINT must borrow
    word, step = mash.word_from_ratio(30.08), profile.step(30.08)
    _, rows = rtl_words(profile_bench, word, step, design.PROFILE_CYCLES)
    words = from_first_step(rows)
    assert min(words) >> 24 == 29 and max(words) >> 24 == 30
    assert min(words) == word - 2048 * step


def test_search_word_is_the_centre(profile_bench):
    word, step = mash.word_from_ratio(29.6), profile.step(29.6)
    centre, _ = rtl_words(profile_bench, word, step, 4)
    assert centre == word - 1024 * step
    assert abs(mash.ratio_from_word(centre) - design.search_ratio(29.6)) < 1e-4


def test_phase_holds_with_spread_off(profile_bench):
    word, step = mash.word_from_ratio(29.6), profile.step(29.6)
    _, rows = rtl_words(profile_bench, word, step, 1000, pause=500, resume=700)
    held = [phase for _, phase in rows[505:700]]
    assert len(set(held)) == 1 and held[0] > 400
    assert all(value == word for value, _ in rows[505:700])

    # after the pause the triangle goes on from the phase it kept
    after = [(value, phase) for value, phase in rows[700:] if phase > held[0] + 1]
    assert after and after[0][1] == held[0] + 2
    assert all(value == word - profile.offset(phase - 1, step) for value, phase in after)


def test_new_setting_waits_for_phase_0(profile_bench):
    # 30.08 with a step of 16000, then 28.8 with its own step from phase 1000: the old pair runs out its period
    old, new = mash.word_from_ratio(30.08), mash.word_from_ratio(28.8)
    wide, narrow = 16000, profile.step(28.8)
    _, rows = rtl_words(profile_bench, old, wide, 2 * design.PROFILE_CYCLES, change=1000, ratio_new=new,
                        step_new=narrow)
    first = next(index for index, (_, phase) in enumerate(rows) if phase == 1)
    second = next(index for index in range(first + 1, len(rows)) if rows[index][1] == 1)
    assert rows[first + 1000][1] > 1000 and second - first == design.PROFILE_CYCLES

    # the first word of the new period still carries the old ratio, with no offset
    assert all(word == old - profile.offset(phase - 1, wide) for word, phase in rows[first:second + 1])
    assert all(word == new - profile.offset(phase - 1, narrow) for word, phase in rows[second + 1:])


def test_new_setting_with_spread_off_restarts_the_triangle(profile_bench):
    old, new = mash.word_from_ratio(29.6), mash.word_from_ratio(29.0)
    step, narrow = profile.step(29.6), profile.step(29.0)
    _, rows = rtl_words(profile_bench, old, step, 1000, pause=500, change=600, ratio_new=new, step_new=narrow,
                        resume=700)
    assert rows[550][1] > 400 and rows[550][0] == old
    assert rows[650] == (new, 0) and all(row == (new, 0) for row in rows[610:700])
    after = [(word, phase) for word, phase in rows[700:] if phase > 0]
    assert after[0][1] == 1 and len(after) > 250
    assert all(word == new - profile.offset(phase - 1, narrow) for word, phase in after)


# gain calibration against the calibration rule

@pytest.fixture(scope="module")
def gain_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("gain"), "gain_tb", "gain_calibration")


def rtl_code(program, low, mid, high, target):
    lines = icarus(program, low=low, mid=mid, high=high, target=target)
    assert len(lines) >= 1
    if lines[0] == "failed":
        return None
    assert lines[0].startswith("code ")
    return int(lines[0].split()[1])


TARGET = design.gain_target()
TRIPLES = [
    (32700, 32750, 32890),   # mid below the lock count: mid-high chord
    (32600, 32780, 32930),   # mid above: low-mid chord
    (32768 - 150, 32768, 32900),
    (32500, 32700, 32800),   # gain too low
    (32000, 32500, 33000),   # gain too high
    (32800, 32790, 32780),   # falling
    (32700, 32700, 32700),   # no gain
]


@pytest.mark.parametrize("counts", TRIPLES)
def test_code_follows_the_rule(gain_bench, counts):
    assert rtl_code(gain_bench, *counts, TARGET) == design.pump_code(*counts, target=TARGET)


@pytest.mark.parametrize("code", [0, 1, 7, 14, 15])
def test_every_code_from_its_gain(gain_bench, code):
    gain = round(24 * TARGET / (code + 16))
    counts = (32700, 32700 + gain, 32800 + gain)
    assert design.pump_code(*counts, target=TARGET) == code
    assert rtl_code(gain_bench, *counts, TARGET) == code


@pytest.mark.parametrize("target, code", [(32, 0), (33, 0), (35, 2), (31, 0), (63, None)])
def test_ties_round_to_even(gain_bench, target, code):
    # G = 48 on the low-mid chord, so 24 G0 / G is 16, 16.5, 17.5, 15.5 and 31.5
    counts = (32740, 32788, 32900)
    assert design.pump_code(*counts, target=target) == code
    assert rtl_code(gain_bench, *counts, target) == code


def test_gain_bench_without_counts_fails(gain_bench):
    result = subprocess.run(["vvp", "-n", str(gain_bench), "+low=1"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# refusal of settings out of the modulator's reach

@pytest.fixture(scope="module")
def registers_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("registers"), "registers_tb", "registers", "synchroniser")


RESET_WORD = mash.word_from_ratio(29.6)
RESET_STEP = 1212


def settle(program, word, step):
    lines = icarus(program, nint=word >> 24, frac=word & 0xffffff, step=step)
    rows = {}
    for line in lines:
        fields = line.split()
        if fields[0] in ("step", "ratio"):
            rows[fields[0]] = (int(fields[2]), int(fields[4]), int(fields[6]))
        elif fields[0] == "crossing":
            rows["crossing"] = (int(fields[2]), int(fields[4]))
    assert set(rows) == {"step", "ratio", "crossing"}
    return rows


@pytest.mark.parametrize("word, step, accepted", [
    ((31 << 24) - 1, 0, True),
    (31 << 24, 0, False),
    ((28 << 24) + 2048 * 1212, 1212, True),
    ((28 << 24) + 2048 * 1212 - 1, 1212, False),
    ((29 << 24) + 2048 * 1212, 1212, True),
    (27 << 24 | 0xffffff, 0, False),
])
def test_ratio_refused_outside_the_moduli(registers_bench, word, step, accepted):
    rows = settle(registers_bench, word, step)
    refused, ratio, kept_step = rows["ratio"]
    assert rows["step"][0] == 0 and kept_step == step
    assert (refused, ratio) == ((0, word) if accepted else (1, RESET_WORD))
    assert rows["crossing"] == (ratio, step)


@pytest.mark.parametrize("extra, accepted", [(0, True), (1, False)])
def test_step_refused_beyond_the_profile_reach(registers_bench, extra, accepted):
    reach = (RESET_WORD - (28 << 24)) // 2048
    rows = settle(registers_bench, RESET_WORD, reach + extra)
    refused, ratio, step = rows["step"]
    assert (refused, ratio, step) == ((0, RESET_WORD, reach) if accepted else (1, RESET_WORD, RESET_STEP))


# modulator fed by the profile

@pytest.fixture(scope="module")
def mash_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mash"), "mash_words_tb", "mash")


@pytest.mark.parametrize("ratio", [29.05, 30.08, 29.6])
def test_modulus_pairs_the_integer_with_its_own_fraction(mash_bench, tmp_path, ratio):
    # the profile takes 29.05 and 30.08 across a whole number twice a period
    words = profile.words(mash.word_from_ratio(ratio), design.PROFILE_CYCLES + 1, profile.step(ratio))
    path = tmp_path / "words.hex"
    path.write_text("".join(f"{word:08x}\n" for word in words))
    lines = icarus(mash_bench, words=path, cycles=design.PROFILE_CYCLES)
    moduli = [int(line.split()[1]) for line in lines if line.startswith("modulus")]
    modulator = mash.Mash()
    assert moduli == [modulator.clock(word) for word in words[:-1]]

    # so the divider's count follows the profile's words within the modulator's own error
    error = [sum(moduli[:k + 1]) - sum(words[:k + 1]) / mash.FRAC_ONE for k in range(len(moduli))]
    assert -1 < min(error) and max(error) < 1


# reset value of GAIN_TARGET against the calibration rule

def test_gain_target_resets_to_the_rule_value():
    import re
    text = (RTL / "registers.sv").read_text()
    found = re.search(r"TargetReset\s*=\s*10'd(\d+)", text)
    assert found, "no TargetReset in registers.sv"
    assert int(found[1]) == design.gain_target()
