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


def test_one_device_equal_to_the_source_gives_3_db(tmp_path):
    flat = np.full(5, 1e-9)
    vectors = {
        "onoise_rs": flat,
        "onoise_rs_thermal": flat,
        "onoise.m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8": flat,
        "onoise.m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8.id": flat,
        "onoise_spectrum": np.sqrt(2) * flat,
    }
    write_raw(tmp_path / "n.raw", vectors, FREQUENCY)
    shares = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
    assert shares == {"xdut.xinput.xm1": pytest.approx(1.0)}


def test_shares_are_power_ratios_and_fold_resistor_parts(tmp_path):
    vectors = {
        "onoise_rs": np.full(5, 2e-9),
        "onoise.r.xdut.xinput.xr1a.rbody": np.full(5, 1e-9),
        "onoise.r.xdut.xinput.xr1a.rhead": np.full(5, 1e-9),
        "onoise.r.xdut.xinput.xr1a.rbody_thermal": np.full(5, 1e-9),
    }
    write_raw(tmp_path / "n.raw", vectors, FREQUENCY)
    shares = noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
    assert shares == {"xdut.xinput.xr1a": pytest.approx(0.5)}


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise_post.MeasureError):
        noise_post.read_ascii_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "n.raw", {"onoise_rs": np.full(5, 1e-9)}, FREQUENCY)
    text = (tmp_path / "n.raw").read_text().splitlines()
    (tmp_path / "n.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(noise_post.MeasureError):
        noise_post.read_ascii_raw(tmp_path / "n.raw")


def test_spectra_without_the_source_fail(tmp_path):
    write_raw(tmp_path / "n.raw", {"onoise.m.x1.msky130_fd_pr__nfet_01v8": np.full(5, 1e-9)}, FREQUENCY)
    with pytest.raises(noise_post.MeasureError):
        noise_post.device_shares(noise_post.read_ascii_raw(tmp_path / "n.raw"))
