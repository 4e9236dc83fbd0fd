"""MASH modulator: RTL against the Python model."""

import shutil
import subprocess
from pathlib import Path

import pytest

from mastip.mash import mash_ratios

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mastip_mash.sv"
TESTBENCH = ROOT / "tests" / "cases" / "mash_tb.sv"
CYCLES = 3000

# n_int, frac (N = 10.08 and N = 7.6)
SETTINGS = [(10, 5243), (7, 39322)]


class RatioFileError(ValueError):
    pass


def read_ratios(path, cycles):
    """Read a ratio file written by mash_tb and check its frame."""
    path = Path(path)
    if not path.is_file():
        raise RatioFileError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# mash_tb "):
        raise RatioFileError(f"{path}: no header")
    if lines[-1] != f"# end {cycles}":
        raise RatioFileError(f"{path}: truncated or wrong cycle count")

    ratios = []
    for number, line in enumerate(lines[1:-1], start=2):
        if not line.isdigit() or int(line) > 15:
            raise RatioFileError(f"{path}:{number}: bad ratio {line!r}")
        ratios.append(int(line))
    if len(ratios) != cycles:
        raise RatioFileError(f"{path}: {len(ratios)} ratios, expected {cycles}")
    return ratios


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("mash")
    image = folder / "mash_tb.vvp"
    print(f"compiling {TESTBENCH.name} into {folder}")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)],
                   check=True)

    def run(n_int, frac, frac_en, dither_en, cycles=CYCLES):
        out = folder / f"ratio_{n_int}_{frac}_{int(frac_en)}_{int(dither_en)}_{cycles}.txt"
        print(f"simulating n_int={n_int} frac={frac} frac_en={int(frac_en)} "
              f"dither_en={int(dither_en)}")
        subprocess.run(["vvp", "-n", str(image), f"+n_int={n_int}", f"+frac={frac}",
                        f"+frac_en={int(frac_en)}", f"+dither_en={int(dither_en)}",
                        f"+cycles={cycles}", f"+out={out}"],
                       check=True, capture_output=True, text=True)
        return read_ratios(out, cycles)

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


@pytest.mark.parametrize("damage", ["digit", "truncate", "header", "empty"])
def test_garbled_output_raises(simulation, tmp_path, damage):
    good = simulation(10, 5243, True, True)
    lines = ["# mash_tb n_int=10 frac=5243 frac_en=1 dither_en=1 cycles=3000"]
    lines += [str(ratio) for ratio in good] + [f"# end {CYCLES}"]

    # Damage one copy of a valid file
    if damage == "digit":
        lines[100] = "1x"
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
