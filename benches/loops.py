import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import loopgain, measure, netlist  # noqa: E402

TUNE_ENDS = (0.15, 0.30)
# the common-mode sweeps start low enough to read the sign of the return ratio at DC
CM_START = 1e-3
BIAS = """Vdd vdd 0 {vdd}
Ibias 0 ibias 100n
Xbias ibias vdd vtune vcm rstn pb pc nb vdd 0 bias
"""


def run_case(folder, header, cells, probes, circuit, driver, load, tag, start=1):
    """Both injections at one broken node, in one ngspice run."""
    deck = folder / f"{tag}.sp"
    deck.write_text(
        f"* loop {tag}\n.include {header}\n.include {cells}\n{probes}\n{circuit}\n"
        f"Vprobe {load} {driver} dc 0 ac 1\nIprobe 0 {driver} dc 0 ac 0\n"
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"ac dec 20 {start} 1g\n"
        f"let vdr = real(v({driver}))\nlet vdi = imag(v({driver}))\n"
        f"let vlr = real(v({load}))\nlet vli = imag(v({load}))\n"
        f"wrdata {tag}_voltage.txt vdr vdi vlr vli\n"
        "alter @vprobe[acmag]=0\nalter @iprobe[acmag]=1\n"
        f"ac dec 20 {start} 1g\n"
        "let ipr = real(i(vprobe))\nlet ipi = imag(i(vprobe))\n"
        f"wrdata {tag}_current.txt ipr ipi\n"
        ".endc\n.end\n")
    log = folder / f"{tag}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=600)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower().replace("errors: 0", ""):
        raise measure.MeasureError(f"ngspice failed on {deck} (see {log})")
    voltage = measure.read_table(folder / f"{tag}_voltage.txt", ["frequency", "vdr", "vdi", "vlr", "vli"])
    current = measure.read_table(folder / f"{tag}_current.txt", ["frequency", "ipr", "ipi"])
    gain = loopgain.loop_gain(voltage["vdr"] + 1j * voltage["vdi"], voltage["vlr"] + 1j * voltage["vli"],
                              current["ipr"] + 1j * current["ipi"])
    return voltage["frequency"], gain


def report(kind, tag, freq, gain, gain_name=None):
    margin = loopgain.phase_margin_deg(freq, gain)
    print(f"{tag}_unity_hz = {loopgain.unity_frequency(freq, gain):.4g}")
    at_10k = abs(np.interp(1e4, freq, gain.real) + 1j * np.interp(1e4, freq, gain.imag))
    print(f"{gain_name or tag + '_gain_10k'} = {at_10k:.4g}")
    print(f"{tag}_gain_low = {abs(gain[0]):.4g}")
    print(f"{tag}_dc_sign = {loopgain.dc_sign(gain)}")
    print(f"{tag}_margin_deg = {margin:.2f}")
    print(f"{kind} = {margin:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells_path = os.environ["SIGNOFF_NETLIST"]
    blocks = netlist.subcircuits(Path(cells_path).read_text())
    # The common-mode loops break at the detector's output into the replica diode (SR),
    # which every path of the loop passes, the reference pair's included.
    probes = (netlist.break_gate_net(blocks["gm_cell"], "GP", "gm_cell_probe")
              + netlist.break_gate_net(blocks["cm_control_core"], "GR", "replica_core_probe")
              + netlist.rename_instance_net(blocks["cm_control"], "SR", "cm_control_probe", "Xcore")
              + netlist.rename_instance_net(blocks["cm_control_lead"], "SR", "cm_control_lead_probe", "Xcore")
              + netlist.retarget_instance(blocks["biquad_1"], "biquad_1_probe", "Xcontrol_b", "cm_control_probe",
                                          ["SR", "SR_load"])
              + netlist.retarget_instance(blocks["biquad_2"], "biquad_2_probe", "Xcontrol_b", "cm_control_probe",
                                          ["SR", "SR_load"])
              + netlist.retarget_instance(blocks["tune"], "tune_probe", "Xcommon", "cm_control_lead_probe",
                                          ["SR", "SR_load"]))

    for vtune in TUNE_ENDS:
        label = f"{int(round(vtune * 100)):02d}"

        # REGULATION LOOP OF A UNIT CELL, WIRED AS A Q CELL
        circuit = BIAS + (f"Vtune vtune 0 {vtune}\n"
                          "Xcell a b a b vtune vbp pb pc vdd 0 gp gp_load gm_cell_probe\n"
                          "Xreplica vcm vcm vtune vbp pb pc vdd 0 cm_replica\n"
                          "Ca a 0 10p\nCb b 0 10p\n")
        freq, gain = run_case(folder, header, cells_path, probes, circuit, "gp", "gp_load", f"cell_{label}")
        report("pm_rgc_deg", f"cell_{label}", freq, gain, "rgc_gain_10k")

        # REGULATION LOOP OF A REPLICA
        circuit = BIAS + (f"Vtune vtune 0 {vtune}\n"
                          "Xreplica vcm vcm vtune vbp sr pb pc vdd 0 gr gr_load replica_core_probe\n"
                          "Xcell a b a b vtune vbp pb pc vdd 0 gm_cell\n"
                          "Ca a 0 10p\nCb b 0 10p\n")
        freq, gain = run_case(folder, header, cells_path, probes, circuit, "gr", "gr_load", f"replica_{label}")
        report("pm_rgc_deg", f"replica_{label}", freq, gain)

        # COMMON-MODE LOOPS OF THE B NODES, 10 kHz BANKS
        for section in (1, 2):
            circuit = BIAS + (f"Vtune vtune 0 {vtune}\n"
                              f"Xbiquad vcm vcm bp bn vtune vcm vdd 0 0 pb pc nb vdd 0 sr sr_load biquad_{section}_probe\n")
            freq, gain = run_case(folder, header, cells_path, probes, circuit, "sr", "sr_load", f"b{section}_{label}",
                                  CM_START)
            report("pm_cm_deg", f"b{section}_{label}", freq, gain)

        # COMMON-MODE LOOP OF THE TUNING REPLICA, VTUNE HELD BY A SOURCE
        circuit = BIAS + (f"Vtune vtune 0 {vtune}\n"
                          "Vref refsource 0 0.9\nRref refsource ref 10k\n"
                          "Xtune ref vtune vcm vdd 0 0 0 refclk pb pc nb vdd 0 sr sr_load tune_probe\n")
        freq, gain = run_case(folder, header, cells_path, probes, circuit, "sr", "sr_load", f"replica_cm_{label}",
                              CM_START)
        report("pm_cm_deg", f"replica_cm_{label}", freq, gain)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"loops bench failed: {error}", file=sys.stderr)
        sys.exit(1)
