import pytest

from phebe import offsets


def write_samples(folder, values):
    for index, (low, high) in enumerate(values, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(f"offset_before_mv = 9\noffset_lo = {low}\noffset_hi = {high}\n")


def test_known_mean_and_sigma(tmp_path):
    write_samples(tmp_path, [(1.0, -3.0), (5.0, 2.0), (-1.0, 2.0)] * 10)
    samples, mean, sigma, largest = offsets.summarize(tmp_path)
    assert samples == 30
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx((sum((v - 1.0) ** 2 for v in [1, -3, 5, 2, -1, 2]) * 10 / 59) ** 0.5)
    assert largest == pytest.approx(5.0)


def test_sign_is_kept(tmp_path):
    write_samples(tmp_path, [(4.0, 4.0)] * 15 + [(-4.0, -4.0)] * 15)
    _, mean, sigma, _ = offsets.summarize(tmp_path)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(4.0 * (60 / 59) ** 0.5)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, [(1.0, 2.0)] * 29)
    with pytest.raises(offsets.OffsetError):
        offsets.summarize(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(1.0, 2.0)] * 30)
    (tmp_path / "tt_sample_7" / "run.log").write_text("offset_lo = 1.0\n")
    with pytest.raises(offsets.OffsetError):
        offsets.summarize(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [(1.0, 2.0)] * 30)
    (tmp_path / "tt_sample_3" / "run.log").write_text("offset_lo = 1.0\noffset_hi = nan?\n")
    with pytest.raises(offsets.OffsetError):
        offsets.summarize(tmp_path)
