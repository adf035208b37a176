import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarlin import fit, measure, spicelog  # noqa: E402
from tarlin.prototype import default as default_prototype  # noqa: E402

FREF = 10000.0
FULL_SCALE_VPP = 0.4
NOISE_LOW = 1.0
NOISE_HIGH = 20000.0
# A dec grid falls a little short of its stop, so the runs go past the band.
NOISE_STOP = 1.25 * NOISE_HIGH
FIT_VTUNE = 0.2
GM_SWEEP = (0.12, 0.14, 0.16, 0.18, 0.20, 0.22, 0.24, 0.26, 0.28, 0.30)
GM_FREQUENCY = 1000.0
CUBIC_SPAN = 0.2
LOCK_CYCLES = 100
# At ss_cold the tune block alone rings with a period near 25 cycles and settles slowly,
# so its VTUNE is the mean over the last 20 cycles, each within 1% of it.
SETTLED_CYCLES = 20
SETTLED_SPREAD = 0.01

HARNESS = """Vdd vdd 0 {vdd}
Ibias 0 ibias 100n
Vensource ensource 0 {vdd}
Ren ensource en 1k
Xbias ibias en vtune vcm rstn pb pc nb vdd 0 bias
Cw_vcm vcm 0 50f
Cw_pb pb 0 50f
Cw_pc pc 0 50f
Cw_nb nb 0 50f
"""

BLOCKS = """* Tarlin model fit, gm_cell and buffer at the corner
.include {header}
.include {cells}

* SUPPLY AND BIAS
{harness}
Vtune vtune 0 {vtune}

* UNIT CELL, OUTPUTS HELD AT VCM
* The sources return to a follower of VCM so that the VCM line carries no signal current.
Ecm cm 0 vcm 0 1
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Vop outp cm 0
Von outn cm 0
Xreplica vcm vcm vtune vbp pb pc vdd 0 cm_replica
Xcell inp inn outp outn vtune vbp pb pc vdd 0 gm_cell
Hsense sense 0 poly(2) vop von 0 1 -1

* BUFFER INTO THE 2 pF LOADS
Vbd bd 0 dc 0 ac 0
Ebp bip cm bd 0 0.5
Ebn bin cm bd 0 -0.5
Xbuffer bip bin bop bon nb vdd 0 buffer
Cbp bop 0 2p
Cbn bon 0 2p

.control
set wr_singlescale
set wr_vecnames
{sweep}
alter vtune dc={vtune}
dc vd -{dc_span} {dc_span} 0.005
let isense = i(vop)-i(von)
wrdata cell_dc.txt isense
noise v(sense) vd dec 10 {noise_low} {noise_high}
setplot previous
wrdata cell_noise.txt onoise_spectrum
alter vd ac=0
alter vbd ac=1
ac dec 20 100 10meg
let hre = real(v(bop)-v(bon))
let him = imag(v(bop)-v(bon))
wrdata buffer_ac.txt hre him
noise v(bop,bon) vbd dec 10 {noise_low} {noise_high}
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc
.end
"""

GM_POINT = """alter vtune dc={vtune}
ac lin 3 {frequency} {frequency2}
let gre = -real(i(vop)-i(von))
let gim = -imag(i(vop)-i(von))
wrdata gm_{index}.txt gre gim"""

TUNE_AC = """* Tarlin model fit, replica node of the tune block at a held VTUNE
.include {header}
.include {cells}

* SUPPLY AND BIAS
{harness}
Vtune vtune 0 {vtune}

* REFERENCE THROUGH ITS SOURCE IMPEDANCE
Vref refsource 0 dc 0.9 ac 1
Rref refsource ref 10k

* TRACKING STATE, 10 kHz RANGE
Vreset resetsource 0 0
Rreset resetsource reset 1k
Vfast fastsource 0 0
Rfast fastsource fast 1k
Vrng rngsource 0 {{vdd}}
Rrng rngsource rng 1k
Vrngb rngbsource 0 0
Rrngb rngbsource rngb 1k

Xtune ref vtune vcm rng rngb reset fast refclk pb pc nb vdd 0 tune
* The first-peak latch has two operating points with RESET low. Tracking has the replica unshorted.
.nodeset v(xtune.short)=0 v(xtune.short_b)={supply}

.control
set wr_singlescale
set wr_vecnames
op
print v(xtune.short) > tune_short.txt
ac dec 40 {start} {stop}
let ire = real(v(xtune.replica_in)-v(xtune.replica_ref))
let iim = imag(v(xtune.replica_in)-v(xtune.replica_ref))
let ore = real(v(xtune.outp)-v(xtune.outn))
let oim = imag(v(xtune.outp)-v(xtune.outn))
let rre = real(v(ref))
let rim = imag(v(ref))
wrdata tune_ac.txt ire iim ore oim rre rim
.endc
.end
"""

LOCK = """* Tarlin model bench, tune block locking from reset
.include {header}
.include {cells}

* SUPPLY AND BIAS
{harness}

* REFERENCE THROUGH ITS SOURCE IMPEDANCE
Vref refsource 0 dc 0.9 sin(0.9 0.1 {fref})
Rref refsource ref 10k

* SEQUENCE: RESET 5 CYCLES, FAST 12, THEN TRACKING
Vreset resetsource 0 pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_edge} 0)
Rreset resetsource reset 1k
Vfast fastsource 0 pwl(0 0 {reset_end} 0 {reset_edge} {{vdd}} {fast_end} {{vdd}} {fast_edge} 0)
Rfast fastsource fast 1k
Vrng rngsource 0 {{vdd}}
Rrng rngsource rng 1k
Vrngb rngbsource 0 0
Rrngb rngbsource rngb 1k
Cw_reset reset 0 10f
Cw_fast fast 0 10f
Cw_rng rng 0 30f
Cw_rngb rngb 0 30f

* VTUNE LOAD: THE FILTER'S AMPLIFIER INPUTS AND WIRE
Cload vtune 0 3p
Cwire vtune 0 20f

Xtune ref vtune vcm rng rngb reset fast refclk pb pc nb vdd 0 tune

.control
set wr_singlescale
set wr_vecnames
save v(vtune) v(xtune.outp) v(xtune.outn) v(xtune.replica_in) v(xtune.replica_ref)
tran {step} {stop} 0 {step}
let replica_out = v(xtune.outp)-v(xtune.outn)
let replica_in = v(xtune.replica_in)-v(xtune.replica_ref)
wrdata lock_tran.txt v(vtune) replica_out replica_in
.endc
.end
"""

FILTER = """* Tarlin model bench, filter at the transistors' tuned VTUNE
.include {header}
.include {cells}

* SUPPLY AND BIAS
{harness}
Vtune vtune 0 {vtune}
Vrng rng 0 {{vdd}}
Vrngb rngb 0 0
Xfilter inp inn outp outn vtune vcm rng rngb 0 pb pc nb vdd 0 filter

* INPUT THROUGH 20 kOhm A SIDE, 2 pF LOADS
Vinp sourcep 0 dc 0.9 ac 0.5
Vinn sourcen 0 dc 0.9 ac 0.5 180
Rinp sourcep inp 20k
Rinn sourcen inn 20k
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 100 {start} {stop}
let inre = real(v(inp)-v(inn))
let inim = imag(v(inp)-v(inn))
let a1re = real(v(xfilter.xbiquad1.ap)-v(xfilter.xbiquad1.an))
let a1im = imag(v(xfilter.xbiquad1.ap)-v(xfilter.xbiquad1.an))
let b1re = real(v(xfilter.b1p)-v(xfilter.b1n))
let b1im = imag(v(xfilter.b1p)-v(xfilter.b1n))
let a2re = real(v(xfilter.xbiquad2.ap)-v(xfilter.xbiquad2.an))
let a2im = imag(v(xfilter.xbiquad2.ap)-v(xfilter.xbiquad2.an))
let b2re = real(v(xfilter.b2p)-v(xfilter.b2n))
let b2im = imag(v(xfilter.b2p)-v(xfilter.b2n))
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata filter_ac.txt inre inim a1re a1im b1re b1im a2re a2im b2re b2im hre him
noise v(outp,outn) vinp dec 20 {noise_low} {noise_high}
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""

MODEL = """* Tarlin Verilog-A model at its own tuned VTUNE
{cards}

Vtune vtune 0 {vtune}
Vinp sourcep 0 dc 0.9 ac 0.5
Vinn sourcen 0 dc 0.9 ac 0.5 180
Rinp sourcep inp 20k
Rinn sourcen inn 20k
Nbiquad1 inp inn b1p b1n vtune biquad_1
Nbiquad2 b1p b1n b2p b2n vtune biquad_2
Nbuffer b2p b2n outp outn buffer
Cloadp outp 0 2p
Cloadn outn 0 2p

* TUNING LOOP
Vref ref 0 dc 0.9 sin(0.9 0.1 {fref})
Ntune ref loop_vtune tune
Cloop loop_vtune 0 1f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 {start} {stop}
let hre = real(v(outp)-v(outn))
let him = imag(v(outp)-v(outn))
wrdata model_ac.txt hre him
noise v(outp,outn) vinp dec 20 {noise_low} {noise_high}
setplot previous
wrdata model_noise.txt onoise_spectrum
tran {step} {stop_tran} 0 {step}
wrdata model_loop.txt v(loop_vtune)
.endc
.end
"""


def complex_columns(table, *pairs):
    return [table[real] + 1j * table[imag] for real, imag in pairs]


def card(name, kind, values):
    return f".model {name} {kind} " + " ".join(f"{key}={value:.8g}" for key, value in values.items())


def run_blocks(folder, header, cells):
    sweep = "\n".join(GM_POINT.format(vtune=v, frequency=GM_FREQUENCY, frequency2=2 * GM_FREQUENCY, index=k)
                      for k, v in enumerate(GM_SWEEP))
    spicelog.run_deck(folder, "blocks", BLOCKS.format(
        header=header, cells=cells, harness=HARNESS, vtune=FIT_VTUNE, sweep=sweep, dc_span=CUBIC_SPAN + 0.05,
        noise_low=NOISE_LOW, noise_high=NOISE_STOP))
    spicelog.run_deck(folder, "tune_ac", TUNE_AC.format(
        header=header, cells=cells, harness=HARNESS, vtune=FIT_VTUNE, start=FREF / 4, stop=FREF * 4,
        supply=os.environ["SIGNOFF_VDD"]))


def run_lock(folder, header, cells):
    period = 1 / FREF
    step = period / 200
    spicelog.run_deck(folder, "lock", LOCK.format(
        header=header, cells=cells, harness=HARNESS, fref=FREF, reset_end=f"{5 * period:.6g}",
        reset_edge=f"{5 * period + 2e-9:.9g}", fast_end=f"{17 * period:.6g}", fast_edge=f"{17 * period + 2e-9:.9g}",
        step=f"{step:.6g}", stop=f"{LOCK_CYCLES * period:.6g}"))


def settled_vtune(path, label):
    table = measure.read_table(path, ["time", "v(vtune)"], axis="time")
    time, vtune = table["time"], table["v(vtune)"]
    cycles = int(round(time[-1] * FREF))
    averages = measure.cycle_averages(time, vtune, (cycles - SETTLED_CYCLES) / FREF, FREF, SETTLED_CYCLES)
    final = float(np.mean(averages))
    drift = float(np.max(np.abs(averages / final - 1)))
    if drift > SETTLED_SPREAD:
        raise measure.MeasureError(f"{label}: VTUNE still moves {100 * drift:.2f}% over the last {SETTLED_CYCLES} cycles")
    return final, drift


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    prototype = default_prototype()

    # BLOCK RUNS AND THE TRANSISTORS' LOCK, TWO AT A TIME
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock = pool.submit(run_lock, folder, header, cells)
        blocks = pool.submit(run_blocks, folder, header, cells)
        blocks.result()
        lock.result()

    # GM LAW
    gm = []
    for k in range(len(GM_SWEEP)):
        table = measure.read_table(folder / f"gm_{k}.txt", ["frequency", "gre", "gim"])
        gm.append(abs(table["gre"][0] + 1j * table["gim"][0]))
    law = fit.fit_gm_law(GM_SWEEP, gm, FIT_VTUNE)
    print(f"fit_gm_us = {1e6 * law.gm:.5f}")
    print(f"fit_gm_slope_us_per_v = {1e6 * law.slope:.4f}")
    print(f"fit_gm_curve_us_per_v2 = {1e6 * law.curve:.4f}")

    # CUBIC
    transfer = measure.read_table(folder / "cell_dc.txt", ["v-sweep", "isense"])
    linear, hd3 = fit.fit_cubic(transfer["v-sweep"], -transfer["isense"], CUBIC_SPAN)
    print(f"fit_dc_gm_us = {1e6 * linear:.5f}")
    print(f"fit_hd3_per_v2 = {hd3:.5f}")
    print(f"fit_cell_hd3_db_200mv = {fit.hd3_db(hd3, 0.2):.2f}")

    # CELL NOISE
    spectrum = measure.read_table(folder / "cell_noise.txt", ["frequency", "onoise_spectrum"])
    cell_white, cell_flicker, cell_exponent = fit.fit_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    print(f"fit_cell_white_pa_rthz = {1e12 * math.sqrt(cell_white):.4f}")
    print(f"fit_cell_flicker_pa_rthz_1hz = {1e12 * math.sqrt(cell_flicker):.4f}")
    print(f"fit_cell_flicker_exponent = {cell_exponent:.3f}")

    # BUFFER
    table = measure.read_table(folder / "buffer_ac.txt", ["frequency", "hre", "him"])
    # The followers peak near 400 kHz. One pole fitted up to 3 fc keeps their lag at the cutoff.
    band = table["frequency"] <= 3 * FREF
    buffer_gain, buffer_pole = fit.fit_single_pole(table["frequency"][band], (table["hre"] + 1j * table["him"])[band])
    spectrum = measure.read_table(folder / "buffer_noise.txt", ["frequency", "onoise_spectrum"])
    buffer_white, buffer_flicker, buffer_exponent = fit.fit_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    print(f"fit_buffer_gain = {buffer_gain:.5f}")
    print(f"fit_buffer_pole_khz = {buffer_pole / 1e3:.2f}")
    print(f"fit_buffer_white_nv_rthz = {1e9 * math.sqrt(buffer_white):.3f}")

    # REPLICA NODE
    # The replica cell inverts, as every gm_cell does.
    short = Path(folder / "tune_short.txt").read_text().split("=")
    if len(short) != 2 or float(short[1]) > 0.1:
        raise measure.MeasureError("tune block AC run has its replica shorted")
    table = measure.read_table(folder / "tune_ac.txt", ["frequency", "ire", "iim", "ore", "oim", "rre", "rim"])
    replica_in, replica_out, ref = complex_columns(table, ("ire", "iim"), ("ore", "oim"), ("rre", "rim"))
    freq = table["frequency"]
    near = (freq >= FREF / 2) & (freq <= 2 * FREF)
    loss, c_rep = fit.fit_admittance(freq[near], -float(law(FIT_VTUNE)) * replica_in[near] / replica_out[near])
    ref_gain = float(np.interp(FREF, freq, np.abs(replica_in / ref)))
    print(f"fit_c_rep_pf = {1e12 * c_rep:.4f}")
    print(f"fit_replica_loss_ns = {1e9 * loss:.4f}")
    print(f"fit_ref_gain = {ref_gain:.4f}")

    # TRANSISTORS: LOCK, THEN THE FILTER AT THAT VTUNE
    vtune, spread = settled_vtune(folder / "lock_tran.txt", "lock transient")
    print(f"vtune_v = {vtune:.5f}")
    print(f"vtune_spread_pct = {100 * spread:.3f}")

    # The detectors balance where the replica's gain is the lock ratio. The model's lock
    # rule takes 2; the small-signal fit at the transistors' VTUNE shows which part differs.
    table = measure.read_table(folder / "lock_tran.txt", ["time", "replica_out", "replica_in"], axis="time")
    start, stop = (LOCK_CYCLES - SETTLED_CYCLES) / FREF, LOCK_CYCLES / FREF
    lock_ratio = (measure.tone_amplitude(table["time"], table["replica_out"], FREF, start, stop)
                  / measure.tone_amplitude(table["time"], table["replica_in"], FREF, start, stop))
    print(f"replica_gain_at_lock = {lock_ratio:.4f}")
    print(f"fit_replica_gain_at_vtune = {float(law(vtune)) / abs(loss + 2j * math.pi * FREF * c_rep):.4f}")
    spicelog.run_deck(folder, "filter", FILTER.format(
        header=header, cells=cells, harness=HARNESS, vtune=f"{vtune:.6g}", start=FREF / 1000, stop=FREF * 20,
        noise_low=NOISE_LOW, noise_high=NOISE_STOP))
    names = ["frequency", "inre", "inim", "a1re", "a1im", "b1re", "b1im", "a2re", "a2im", "b2re", "b2im", "hre", "him"]
    table = measure.read_table(folder / "filter_ac.txt", names)
    freq = table["frequency"]
    vin, a1, b1, a2, b2, out = complex_columns(
        table, ("inre", "inim"), ("a1re", "a1im"), ("b1re", "b1im"), ("a2re", "a2im"), ("b2re", "b2im"), ("hre", "him"))
    cutoff = measure.cutoff_from_phase(freq, out, prototype)
    spectrum = measure.read_table(folder / "filter_noise.txt", ["frequency", "onoise_spectrum"])
    noise_uv = measure.integrated_noise_uv(spectrum["frequency"], spectrum["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)
    print(f"cutoff_hz = {cutoff:.2f}")
    print(f"cutoff_target_error_pct = {100 * (cutoff / FREF - 1):.4f}")
    print(f"noise_uv = {noise_uv:.2f}")
    print(f"dr_schematic_db = {fit.dynamic_range_db(FULL_SCALE_VPP, noise_uv):.2f}")

    # NODE CAPACITANCES WITH THEIR GATE LOADS
    # gm_cell sinks current at OUTP for a positive input, so every cell inverts. Node A is
    # taken inverted, which leaves the fit's equations in non-inverting form.
    gm_lock = float(law(vtune))
    band = (freq >= FREF / 10) & (freq <= 3 * FREF)
    sections = {}
    for name, node_in, node_a, node_b in (("biquad_1", vin, -a1, b1), ("biquad_2", b1, -a2, b2)):
        input_scale, q_scale, ca = fit.fit_integrator_a(freq[band], gm_lock, node_in[band], node_a[band], node_b[band])
        loss_b, cb = fit.fit_integrator_b(freq[band], gm_lock, node_a[band], node_b[band])
        sections[name] = dict(input_scale=input_scale, q_scale=q_scale, loss_b=max(loss_b, 0.0), ca=ca, cb=cb)
        print(f"fit_{name}_input_scale = {input_scale:.4f}")
        print(f"fit_{name}_q_scale = {q_scale:.4f}")
        print(f"fit_{name}_loss_b = {loss_b:.5f}")
        print(f"fit_{name}_ca_pf = {1e12 * ca:.4f}")
        print(f"fit_{name}_cb_pf = {1e12 * cb:.4f}")
    # 0.5 V a side through 20 kOhm: 1 V differential at the sources
    _, cin = fit.fit_admittance(freq[band], (1 - vin[band]) / (20e3 * vin[band]))
    sections["biquad_1"]["cin"] = cin
    print(f"fit_input_gates_pf = {1e12 * cin:.4f}")

    # MODEL: LOCK RULE, AC AND NOISE
    # The rows take the lock rule gm / |G + j w_ref C_rep| = 2, because both of its terms are
    # fitted from block runs. The model's own loop has detector and integrator constants that
    # no block run gives, so its VTUNE is printed beside as a check of the rule.
    model_vtune = fit.lock_vtune(law, loss, c_rep, FREF)
    print(f"model_vtune_v = {model_vtune:.5f}")
    law_values = dict(vtune_ref=law.reference, gm_ref=law.gm, gm_slope=law.slope, gm_curve=law.curve)
    cards = [card(name, "tarlin_biquad", {**law_values, **values, "hd3": hd3, "noise_white": cell_white,
                                          "noise_flicker": cell_flicker, "flicker_exponent": cell_exponent})
             for name, values in sections.items()]
    cards.append(card("buffer", "tarlin_buffer", dict(gain=buffer_gain, gout=2 * math.pi * buffer_pole * 2e-12,
                                                      noise_white=buffer_white, noise_flicker=buffer_flicker,
                                                      flicker_exponent=buffer_exponent)))
    cards.append(card("tune", "tarlin_tune", {**law_values, "ref_gain": ref_gain, "c_rep": c_rep, "g_loss": loss}))
    spicelog.run_deck(folder, "model", MODEL.format(
        cards="\n".join(cards), vtune=f"{model_vtune:.6g}", fref=FREF, start=FREF / 1000, stop=FREF * 20,
        noise_low=NOISE_LOW, noise_high=NOISE_STOP, step=f"{1 / (FREF * 100):.6g}",
        stop_tran=f"{LOCK_CYCLES / FREF:.6g}"))
    table = measure.read_table(folder / "model_ac.txt", ["frequency", "hre", "him"])
    model_cutoff = measure.cutoff_from_phase(table["frequency"], table["hre"] + 1j * table["him"], prototype)
    spectrum = measure.read_table(folder / "model_noise.txt", ["frequency", "onoise_spectrum"])
    model_noise = measure.integrated_noise_uv(spectrum["frequency"], spectrum["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)
    table = measure.read_table(folder / "model_loop.txt", ["time", "v(loop_vtune)"], axis="time")
    loop_vtune = float(measure.cycle_averages(table["time"], table["v(loop_vtune)"], (LOCK_CYCLES - 1) / FREF, FREF, 1)[0])
    print(f"model_loop_vtune_v = {loop_vtune:.5f}")
    print(f"model_cutoff_hz = {model_cutoff:.2f}")
    print(f"model_noise_uv = {model_noise:.2f}")
    print(f"model_cutoff_target_error_pct = {100 * (model_cutoff / FREF - 1):.4f}")
    print(f"cutoff_error_pct = {100 * (model_cutoff / cutoff - 1):.4f}")
    print(f"dr_db = {fit.dynamic_range_db(FULL_SCALE_VPP, model_noise):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, fit.FitError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
