import numpy as np
import pytest

from codes import ideal_code, lsb
from converter import static_parts
from waveforms import WaveformError

VREF = 0.8


def interleaved(offset_a, offset_b, count=32):
    vid = 0.99 * VREF * np.sin(2 * np.pi * np.arange(count) / count + 0.1)
    channels = np.arange(count) % 2
    offsets = np.where(channels == 0, offset_a, offset_b)
    return ideal_code(vid + offsets * lsb(VREF), VREF), channels, vid


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


@pytest.mark.parametrize("offset_a, offset_b", [(2.0, -1.0), (-1.0, 2.0)])
def test_each_channel_keeps_its_own_offset(capsys, offset_a, offset_b):
    static_parts(*interleaved(offset_a, offset_b), VREF)
    figures = printed(capsys)
    assert figures["offset_a_lsb"] == pytest.approx(offset_a, abs=0.2)
    assert figures["offset_b_lsb"] == pytest.approx(offset_b, abs=0.2)
    assert figures["offset_a_mv"] == pytest.approx(offset_a * 6.25, abs=1)
    assert figures["gain_a"] == pytest.approx(1, abs=0.005)
    assert figures["fit_error_lsb"] < 0.6


@pytest.mark.parametrize("wrong", [0, 1])
def test_fit_error_is_the_worse_channel(capsys, wrong):
    codes, channels, vid = interleaved(0.0, 0.0)
    codes[np.nonzero(channels == wrong)[0][3]] += 3
    static_parts(codes, channels, vid, VREF)
    assert printed(capsys)["fit_error_lsb"] > 2


def test_a_channel_without_words_fails():
    codes, channels, vid = interleaved(0.0, 0.0)
    with pytest.raises(WaveformError):
        static_parts(codes, np.zeros_like(channels), vid, VREF)
