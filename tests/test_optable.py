import pytest

from maize import optable

LOG = """Circuit: * run
op_latch_tail_min_v =  1.808990e-01 at=  2.884288e-07
op_latch_tail_max_v =  3.499028e-01 at=  3.000087e-08
op_xor_tail_min_v   =  5.938024e-01 at=  2.864177e-07
op_replica_tail_v   =  2.038077e-01 from=  2.910000e-08 to=  2.931000e-07
op_ck_high_v        =  1.189773e+00 at=  3.301056e-08
op_ck_low_v         =  6.572933e-01 at=  2.915056e-07
op_ota_out_v        =  6.775401e-01 from=  2.910000e-08 to=  2.931000e-07
op_ota_source_v     =  5.034134e-01 from=  2.910000e-08 to=  2.931000e-07
op_mod_tail_min_v   =  2.709495e-01 at=  2.204247e-07
op_vbn_v            =  7.909040e-01 from=  2.910000e-08 to=  2.931000e-07
op_latch_tail_min_v =  9.0e-01 at=  2.884288e-07
"""


def run_folder(tmp_path, text, case="ss_cold_chip_rate_500.0_chips_128.0_vdd_1.62",
               post="chip_errors = 0\ntail_vds_min_v = 0.141\n"):
    folder = tmp_path / "run" / "spec" / "chip" / case
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (folder / "post.log").write_text(post)
    return tmp_path / "run"


def test_reads_corner_rate_and_first_value(tmp_path):
    corner, rate, figures = optable.read_run(run_folder(tmp_path, LOG))
    assert (corner, rate) == ("ss_cold", 500.0)
    assert figures["op_latch_tail_min_v"] == pytest.approx(0.180899)
    assert figures["op_ck_high_v"] == pytest.approx(1.189773)
    assert figures["tail_vds_min_v"] == pytest.approx(0.141)


def test_missing_post_figure_fails(tmp_path):
    with pytest.raises(optable.TableError, match="tail_vds_min_v"):
        optable.read_run(run_folder(tmp_path, LOG, post="chip_errors = 0\n"))


def test_missing_quantity_fails(tmp_path):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("op_vbn_v"))
    with pytest.raises(optable.TableError, match="op_vbn_v"):
        optable.read_run(run_folder(tmp_path, text))


def test_garbled_value_names_line(tmp_path):
    with pytest.raises(optable.TableError, match="line 2"):
        optable.read_run(run_folder(tmp_path, LOG.replace("1.808990e-01", "1.80x")))


def test_folder_without_run_fails(tmp_path):
    with pytest.raises(optable.TableError, match="found 0"):
        optable.read_run(tmp_path)
