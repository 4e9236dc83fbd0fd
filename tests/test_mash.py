"""MASH modulator: RTL against the Python model."""

import shutil
import subprocess
from pathlib import Path

import pytest

from mastip.mash import (ACC_MASK, cancel_code, code_bits, code_value, dither_bits, edge_error_units,
                         expected_codes, mash_ratios)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mastip_mash.sv"
TESTBENCH = ROOT / "tests" / "cases" / "mash_tb.sv"
CYCLES = 3000

# n_int, frac (N = 10.08 and N = 7.6)
SETTINGS = [(10, 5243), (7, 39322)]

# Settings of the code checks (N = 6.1, 9.6 and 10.08)
CODE_SETTINGS = [(6, 6554), (9, 39322), (10, 5243)]


class RatioFileError(ValueError):
    pass


def read_output(path, cycles):
    """Read the (ratio, code word) pairs that mash_tb wrote and check the file's frame."""
    path = Path(path)
    if not path.is_file():
        raise RatioFileError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# mash_tb "):
        raise RatioFileError(f"{path}: no header")
    if lines[-1] != f"# end {cycles}":
        raise RatioFileError(f"{path}: truncated or wrong cycle count")

    pairs = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise RatioFileError(f"{path}:{number}: unparsed line {line!r}")
        ratio, code = int(fields[0]), int(fields[1])
        if ratio > 15 or code > 31:
            raise RatioFileError(f"{path}:{number}: ratio {ratio} or code word {code} out of range")
        pairs.append((ratio, code))
    if len(pairs) != cycles:
        raise RatioFileError(f"{path}: {len(pairs)} ratios, expected {cycles}")
    return pairs


def read_ratios(path, cycles):
    return [ratio for ratio, _ in read_output(path, cycles)]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("mash")
    image = folder / "mash_tb.vvp"
    print(f"compiling {TESTBENCH.name} into {folder}")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)],
                   check=True)

    def run(n_int, frac, frac_en, dither_en, cycles=CYCLES, cancel_en=True, codes=False):
        out = folder / f"ratio_{n_int}_{frac}_{int(frac_en)}_{int(dither_en)}_{int(cancel_en)}_{cycles}.txt"
        if not out.is_file():
            print(f"simulating n_int={n_int} frac={frac} frac_en={int(frac_en)} "
                  f"dither_en={int(dither_en)} cancel_en={int(cancel_en)}")
            subprocess.run(["vvp", "-n", str(image), f"+n_int={n_int}", f"+frac={frac}",
                            f"+frac_en={int(frac_en)}", f"+dither_en={int(dither_en)}",
                            f"+cancel_en={int(cancel_en)}", f"+cycles={cycles}", f"+out={out}"],
                           check=True, capture_output=True, text=True)
        pairs = read_output(out, cycles)
        return pairs if codes else [ratio for ratio, _ in pairs]

    return run


def signed_offsets(ratios, n_int):
    return [ratio - n_int for ratio in ratios]


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", SETTINGS)
def test_rtl_matches_model(simulation, n_int, frac, dither_en):
    rtl = simulation(n_int, frac, True, dither_en)
    model = mash_ratios(n_int, frac, True, dither_en, CYCLES)
    mismatches = [index for index, (a, b) in enumerate(zip(rtl, model)) if a != b]
    assert not mismatches, f"first mismatch at cycle {mismatches[0]}"


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", SETTINGS)
def test_mean_ratio(simulation, n_int, frac, dither_en):
    ratios = simulation(n_int, frac, True, dither_en)
    mean = sum(ratios) / len(ratios)
    target = n_int + frac / 65536
    print(f"mean ratio {mean:.6f}, target {target:.6f}")
    assert abs(mean - target) < 1e-3


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", SETTINGS + [(6, 65535), (12, 1)])
def test_offset_range(simulation, n_int, frac, dither_en):
    offsets = signed_offsets(simulation(n_int, frac, True, dither_en), n_int)
    assert min(offsets) >= -1
    assert max(offsets) <= 2


@pytest.mark.parametrize("n_int, frac, low, high", [(14, 60000, 13, 15), (4, 32768, 4, 6)])
def test_ratio_is_clamped_to_the_divider_range(simulation, n_int, frac, low, high):
    ratios = simulation(n_int, frac, True, True)
    assert ratios == mash_ratios(n_int, frac, True, True, CYCLES)
    assert min(ratios) == low
    assert max(ratios) == high


def test_integer_mode(simulation):
    ratios = simulation(11, 5243, False, True)
    assert set(ratios) == {11}
    assert ratios == mash_ratios(11, 5243, False, True, CYCLES)


def test_altered_ratio_fails_comparison(simulation):
    ratios = simulation(10, 5243, True, True)
    ratios[1234] = (ratios[1234] + 1) & 0xF
    assert ratios != mash_ratios(10, 5243, True, True, CYCLES)


def test_missing_output_raises(tmp_path):
    with pytest.raises(RatioFileError):
        read_ratios(tmp_path / "absent.txt", CYCLES)


@pytest.mark.parametrize("damage", ["digit", "truncate", "header", "empty", "column"])
def test_garbled_output_raises(simulation, tmp_path, damage):
    good = simulation(10, 5243, True, True)
    lines = ["# mash_tb n_int=10 frac=5243 frac_en=1 dither_en=1 cancel_en=1 cycles=3000"]
    lines += [f"{ratio} 0" for ratio in good] + [f"# end {CYCLES}"]

    # Damage one copy of a valid file
    if damage == "digit":
        lines[100] = "1x 0"
    elif damage == "column":
        lines[100] = lines[100].split()[0]
    elif damage == "truncate":
        lines = lines[:1500]
    elif damage == "header":
        lines = lines[1:]
    else:
        lines = []
    path = tmp_path / "ratio.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(RatioFileError):
        read_ratios(path, CYCLES)


def signed_codes(pairs):
    return [code_value(word) for _, word in pairs]


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", CODE_SETTINGS + [(7, 39322)])
def test_rtl_codes_match_model(simulation, n_int, frac, dither_en):
    rtl = simulation(n_int, frac, True, dither_en, codes=True)
    model = [(ratio, code_bits(code)) for ratio, code in
             mash_ratios(n_int, frac, True, dither_en, CYCLES, codes=True)]
    mismatches = [index for index, (a, b) in enumerate(zip(rtl, model)) if a != b]
    assert not mismatches, f"first mismatch at cycle {mismatches[0]}: {rtl[mismatches[0]]} against {model[mismatches[0]]}"


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", CODE_SETTINGS)
def test_rtl_code_is_the_edge_error_of_the_ratio_before(simulation, n_int, frac, dither_en):
    pairs = simulation(n_int, frac, True, dither_en, codes=True)
    ratios = [ratio for ratio, _ in pairs]
    expected = expected_codes(ratios, n_int, frac, dither_bits(CYCLES, dither_en))
    codes = signed_codes(pairs)
    print(f"codes {min(codes)} to {max(codes)}, {sum(code != 0 for code in codes)} nonzero")
    assert codes == expected
    assert min(codes) <= -10 and max(codes) >= 10


@pytest.mark.parametrize("shift", [-1, 1])
def test_code_one_edge_off_fails_comparison(simulation, shift):
    pairs = simulation(10, 5243, True, True, codes=True)
    ratios = [ratio for ratio, _ in pairs]
    expected = expected_codes(ratios, 10, 5243, dither_bits(CYCLES))
    codes = signed_codes(pairs)
    shifted = codes[shift:] + codes[:shift]
    assert sum(a != b for a, b in zip(shifted, expected)) > CYCLES // 2


def test_codes_are_zero_in_the_integer_setting(simulation):
    pairs = simulation(11, 5243, False, True, codes=True)
    assert {ratio for ratio, _ in pairs} == {11}
    assert {word for _, word in pairs} == {0}


def test_codes_are_zero_with_cancel_en_clear(simulation):
    pairs = simulation(10, 5243, True, True, cancel_en=False, codes=True)
    assert {word for _, word in pairs} == {0}
    assert [ratio for ratio, _ in pairs] == mash_ratios(10, 5243, True, True, CYCLES)


@pytest.mark.parametrize("dither_en", [False, True])
@pytest.mark.parametrize("n_int, frac", CODE_SETTINGS + [(11, 65535), (6, 1)])
def test_edge_error_is_the_second_accumulator_difference(n_int, frac, dither_en):
    # Run the plain cascade with the ratio loaded a cycle after its carries
    cycles = 5000
    dithers = dither_bits(cycles, dither_en)
    acc1 = acc2 = carry1_last = carry2_last = 0
    ratios, differences = [], []
    for dither in dithers:
        sum1, sum2 = acc1 + frac + dither, acc2 + acc1
        carry1, carry2 = sum1 >> 16, sum2 >> 16
        ratios.append(n_int + carry1_last + carry2 - carry2_last)
        differences.append(acc2 - (sum2 & ACC_MASK))
        acc1, acc2, carry1_last, carry2_last = sum1 & ACC_MASK, sum2 & ACC_MASK, carry1, carry2

    assert ratios == mash_ratios(n_int, frac, True, dither_en, cycles)
    errors = edge_error_units(ratios, n_int, frac, dithers)
    assert errors == differences
    assert all(-ACC_MASK <= error <= ACC_MASK for error in errors)


@pytest.mark.parametrize("units, code", [(0, 0), (2048, 0), (2049, 1), (-2048, -1), (-2047, 0), (6144, 1),
                                          (6145, 2), (61440, 15), (65535, 15), (-61440, -15), (-65535, -15),
                                          (-59393, -15), (-59392, -15), (-59391, -14)])
def test_cancel_code_rounds_ties_down_and_clamps(units, code):
    assert cancel_code(units) == code


def test_code_words_round_trip():
    assert [code_bits(code) for code in (-15, -1, 0, 1, 15)] == [31, 17, 0, 1, 15]
    assert [code_value(word) for word in (31, 17, 0, 1, 15)] == [-15, -1, 0, 1, 15]
    with pytest.raises(ValueError):
        code_value(16)
    with pytest.raises(ValueError):
        code_bits(16)


def test_model_codes_off_with_cancel_en_clear():
    pairs = mash_ratios(9, 39322, True, True, 2000, codes=True, cancel_en=False)
    assert {code for _, code in pairs} == {0}
    assert [ratio for ratio, _ in pairs] == mash_ratios(9, 39322, True, True, 2000)


def test_code_register_bypass_is_caught(tmp_path):
    # Apply the planted bug to a copy of the RTL
    fault = ROOT / "tests" / "faults" / "cancel_code_early.patch"
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / RTL.name)
    print(f"applying {fault.name} to a copy in {tmp_path}")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(fault)], check=True)
    image, out = tmp_path / "mash_tb.vvp", tmp_path / "ratio.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "rtl" / RTL.name), str(TESTBENCH)],
                   check=True)
    subprocess.run(["vvp", "-n", str(image), "+n_int=10", "+frac=5243", "+frac_en=1", "+dither_en=1",
                    f"+cycles={CYCLES}", f"+out={out}"], check=True, capture_output=True, text=True)

    pairs = read_output(out, CYCLES)
    ratios = [ratio for ratio, _ in pairs]
    assert ratios == mash_ratios(10, 5243, True, True, CYCLES)
    assert signed_codes(pairs) != expected_codes(ratios, 10, 5243, dither_bits(CYCLES))
    assert signed_codes(pairs)[:-1] == expected_codes(ratios, 10, 5243, dither_bits(CYCLES))[1:]
