from pathlib import Path

import pytest

from model.plant import PlantError, RingTable, divide_ratio

CASES = Path(__file__).parent / "cases"
HEADER = "band,f_0.200V_ghz,f_0.273V_ghz,f_0.427V_ghz,f_0.500V_ghz\n"


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def ramp_table(tmp_path, order=range(32)):
    rows = [f"{b},{1 + 0.1 * b:.3f},{1.1 + 0.1 * b:.3f},{1.3 + 0.1 * b:.3f},{1.4 + 0.1 * b:.3f}\n"
            for b in order]
    return write(tmp_path, HEADER + "".join(rows))


def test_known_table_interpolates_in_hz(tmp_path):
    table = RingTable.read(ramp_table(tmp_path), 0.70)
    assert table.frequency(3, 0.20) == pytest.approx(1.3e9)
    assert table.frequency(3, 0.35) == pytest.approx(1.4e9 + 0.2e9 * (0.35 - 0.273) / (0.427 - 0.273),
                                                      rel=1e-3)
    assert table.kvi(3) == pytest.approx(0.2e9 / (0.427 - 0.273), rel=1e-2)


def test_committed_tables_read(tmp_path):
    for corner, vdd in (("tt", 0.70), ("ss_hot", 0.665), ("ff_cold", 0.735)):
        table = RingTable.read(CASES / f"ring_table_{corner}.csv", vdd)
        assert table.frequency(31, 0.4) > table.frequency(0, 0.4)


def test_row_order_does_not_matter(tmp_path):
    ascending = RingTable.read(ramp_table(tmp_path), 0.70)
    descending = RingTable.read(ramp_table(tmp_path, reversed(range(32))), 0.70)
    for band in (0, 17, 31):
        assert ascending.frequency(band, 0.3) == descending.frequency(band, 0.3)


def test_garbled_row_fails(tmp_path):
    text = ramp_table(tmp_path).read_text().replace("1.500", "1.5x0", 1)
    with pytest.raises(PlantError):
        RingTable.read(write(tmp_path, text), 0.70)


def test_missing_band_fails(tmp_path):
    with pytest.raises(PlantError):
        RingTable.read(ramp_table(tmp_path, range(31)), 0.70)


def test_wrong_vdd_fails(tmp_path):
    with pytest.raises(PlantError):
        RingTable.read(ramp_table(tmp_path), 0.735)


def test_empty_and_missing_files_fail(tmp_path):
    with pytest.raises(PlantError):
        RingTable.read(write(tmp_path, ""), 0.70)
    with pytest.raises(FileNotFoundError):
        RingTable.read(tmp_path / "none.csv", 0.70)


def test_divide_ratio():
    assert [divide_ratio(0, a) for a in (0, 1, 2)] == [6, 7, 8]
    assert [divide_ratio(1, a) for a in (0, 1)] == [9, 10]
    with pytest.raises(PlantError):
        divide_ratio(0, 3)
