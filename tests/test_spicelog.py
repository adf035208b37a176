import pytest

from tarlin import spicelog
from tarlin.measure import MeasureError

CLEAN = """Note: Starting dynamic gmin stepping
Circuit: * tarlin whole filter tuned from en
Reducing trtol to 1 for xspice 'A' devices
No. of Data Rows : 4333
"""


def test_clean_log_passes():
    assert spicelog.check_log(CLEAN) == 0


def test_shim_reversals_are_counted():
    text = CLEAN + "Error: time reversal (0.0033949->0.0033948) in Icarus Shim VPI!\n" * 3
    assert spicelog.check_log(text) == 3


@pytest.mark.parametrize("line", [
    "/tmp/capstest/tarlin/build/logic/control_cosim.vvp: Unable to open input file.",
    "vvp: Unable to open input file /tmp/CapsTest/tarlin/build/logic/control_cosim.vvp",
    "Warning: could not open file control_cosim.vvp",
    "Cannot open /tmp/capstest/tarlin/build/logic/control_cosim.vvp: No such file or directory",
])
def test_file_not_opened_fails_anywhere_in_the_log(line):
    for text in (line + "\n" + CLEAN, CLEAN + line + "\n"):
        with pytest.raises(MeasureError, match="could not be opened"):
            spicelog.check_log(text)


def test_rtl_without_ports_fails():
    text = CLEAN + "Instance: a.xdut.xcontrol.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
    with pytest.raises(MeasureError, match="no ports"):
        spicelog.check_log(text)


def test_other_error_fails():
    with pytest.raises(MeasureError):
        spicelog.check_log(CLEAN + "Error: no such vector v(xdut.vtune)\n")


def test_exit_status_fails():
    with pytest.raises(MeasureError):
        spicelog.check_log(CLEAN, returncode=1)


def test_rtl_is_staged_under_a_lowercase_name(tmp_path):
    root = tmp_path / "CapsTest" / "tarlin"
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "control_cosim.vvp").write_text("#! vvp\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    staged = spicelog.stage_rtl(root, folder)
    assert staged.read_text() == "#! vvp\n"
    assert spicelog.RTL_NAME == spicelog.RTL_NAME.lower()
    assert staged.name == spicelog.RTL_NAME


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(MeasureError, match="make logic"):
        spicelog.stage_rtl(tmp_path, tmp_path)
