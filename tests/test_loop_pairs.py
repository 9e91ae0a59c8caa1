"""Code pairs of the loop bench."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def test_every_corner_pair_by_default():
    assert set(loop.code_pairs([])) == {(128, 128), (0, 0), (0, 255), (255, 0), (255, 255)}


def test_mid_scale_alone():
    assert loop.code_pairs(["--mid"]) == ((128, 128),)


def test_unknown_option_fails():
    with pytest.raises(SystemExit):
        loop.code_pairs(["--corners"])
