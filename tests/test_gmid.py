import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yelenv import gmid

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def table_dir(tmp_path_factory):
    directory = tmp_path_factory.mktemp("gmid")
    gmid.extract("nfet", "tt", gmid.table_path("nfet", "tt", directory))
    return directory


def test_table_reads(table_dir):
    table = gmid.read_table("nfet", "tt", table_dir)
    assert set(np.unique(table["l_um"])) == set(gmid.LENGTHS_UM)
    assert np.all(table["id_w"] > 0)
    assert np.all(np.isfinite(table["ft_hz"]))


def test_gm_id_falls_with_current_density(table_dir):
    table = gmid.read_table("nfet", "tt", table_dir)
    for length in gmid.LENGTHS_UM:
        chosen = table["l_um"] == length
        density = table["id_w"][chosen]
        gm_id = table["gm_id"][chosen]
        moderate = (density > 1e-9) & (density < 1e-5)
        assert moderate.sum() > 20
        assert np.all(np.diff(gm_id[moderate]) < 0)
        assert 15 < gm_id[moderate][0] < 35
        assert gm_id[moderate][-1] < 0.7 * gm_id[moderate][0]


def test_lookup_is_consistent(table_dir):
    weak = gmid.lookup("nfet", "tt", 1, 22, table_dir)
    strong = gmid.lookup("nfet", "tt", 1, 10, table_dir)
    assert weak["id_w"] < strong["id_w"]
    assert weak["vgs"] < strong["vgs"]
    assert weak["ft_hz"] < strong["ft_hz"]


def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(gmid.TableError, match="missing.*make tables"):
        gmid.lookup("pfet", "ss", 1, 20, tmp_path)

    result = subprocess.run(
        [sys.executable, "-m", "yelenv.gmid", "lookup", "pfet", "ss", "1", "20", "--dir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_gm_id_outside_table_fails(table_dir):
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup("nfet", "tt", 1, 80, table_dir)
    with pytest.raises(gmid.TableError, match="not in the"):
        gmid.lookup("nfet", "tt", 3, 20, table_dir)
