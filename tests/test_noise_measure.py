import numpy as np
import pytest

import noise_post


def write_raw(path, vectors, frequency):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.linspace(915e6, 927.75e6, 5)
SOURCE_DENSITY = np.sqrt(4 * 1.380649e-23 * 290 * 50)  # V/sqrt(Hz) of 50 ohm at 290 K


def spectra(gain, devices):
    """A noise plot with a noiseless source: output and input-referred totals for a voltage gain."""
    output = np.sqrt(sum(values ** 2 for values in devices.values()))
    vectors = dict(devices)
    vectors["onoise_spectrum"] = output
    vectors["inoise_spectrum"] = output / gain
    return vectors


def test_one_device_equal_to_the_source_gives_3_db(tmp_path):
    gain = 7.0
    flat = np.full(5, SOURCE_DENSITY * gain)
    vectors = spectra(gain, {"onoise.m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8": flat,
                             "onoise.m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8.id": flat * 0})
    write_raw(tmp_path / "n.raw", vectors, FREQUENCY)
    shares = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
    assert shares == {"xdut.xinput.xm1": pytest.approx(1.0)}


def test_shares_scale_with_the_gain_not_its_square_root(tmp_path):
    # The same output noise behind twice the gain is a quarter of the share
    device = {"onoise.m.xdut.xgain.xm3.msky130_fd_pr__nfet_01v8": np.full(5, SOURCE_DENSITY * 4.0)}
    write_raw(tmp_path / "a.raw", spectra(4.0, device), FREQUENCY)
    write_raw(tmp_path / "b.raw", spectra(8.0, device), FREQUENCY)
    low = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "a.raw"))["xdut.xgain.xm3"]
    high = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "b.raw"))["xdut.xgain.xm3"]
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(0.25)


def test_shares_are_power_ratios_and_fold_resistor_parts(tmp_path):
    gain = 2.0
    part = np.full(5, SOURCE_DENSITY * gain / 2)
    vectors = spectra(gain, {"onoise.r.xdut.xinput.xr1a.rbody": part, "onoise.r.xdut.xinput.xr1a.rhead": part})
    vectors["onoise.r.xdut.xinput.xr1a.rbody_thermal"] = part
    write_raw(tmp_path / "n.raw", vectors, FREQUENCY)
    shares = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
    assert shares == {"xdut.xinput.xr1a": pytest.approx(0.5)}


def test_a_noisy_source_resistor_fails(tmp_path):
    vectors = spectra(2.0, {"onoise_rs": np.full(5, 1e-9), "onoise.m.x1.msky130_fd_pr__nfet_01v8": np.full(5, 1e-9)})
    write_raw(tmp_path / "n.raw", vectors, FREQUENCY)
    with pytest.raises(noise_post.MeasureError):
        noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise_post.MeasureError):
        noise_post.read_ascii_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "n.raw", spectra(2.0, {"onoise.m.x1.msky130_fd_pr__nfet_01v8": np.full(5, 1e-9)}),
              FREQUENCY)
    text = (tmp_path / "n.raw").read_text().splitlines()
    (tmp_path / "n.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(noise_post.MeasureError):
        noise_post.read_ascii_raw(tmp_path / "n.raw")


def test_spectra_without_the_totals_fail(tmp_path):
    write_raw(tmp_path / "n.raw", {"onoise.m.x1.msky130_fd_pr__nfet_01v8": np.full(5, 1e-9)}, FREQUENCY)
    with pytest.raises(noise_post.MeasureError):
        noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
