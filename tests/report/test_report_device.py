

from zoma.report import device as devicereport


def test_gain_section_gives_every_gain_and_the_step_check(tmp_path):
    from zoma.device import gain, sweeps
    from zoma.device.sweeps import Geometry

    device = sweeps.DEVICES["sky130_fd_pr__pfet_01v8_hvt"]
    rows = [gain.Gain(device, Geometry("target", 1.0, 0.15), extractor, 0.85, 0.85 + 2 * gain.SHIFT * value)
            for extractor, value in zip(gain.EXTRACTORS, (0.9128, 0.8555, 0.9626))]
    check = gain.StepCheck(device.name, 1.0, 0.15, 200, 0.0118838, 0.0118838, 0.8555, 0.0118838 / 0.8555, 0.013904,
                           0.8547)
    text = devicereport.gain_section(gain.Outcome(rows, 1, 1, 8.0), gain.StepRun(check, [11, 12], 2, 2, 18.0),
                                     "zoma gain", "abc1234", tmp_path / "gain")
    assert "sky130_fd_pr__pfet_01v8_hvt       1/0.15                 0.9128            0.8555            0.9626" in text
    assert "step 13.891 mV, delvto spread 13.904 mV, -0.09% pass; without the gain -14.53%, with it twice +16.78%" in text
    assert "slope 0.8547, gain 0.8555, -0.09% pass" in text
    assert "(the same samples)" in text and "seeds 11/12, 2 decks" in text
