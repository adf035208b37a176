.subckt control REFCLK RST_N RANGE RNG RNG_B RESET FAST READY VDD VSS

* INPUTS
* One threshold at mid-supply, so that a time point inside an edge cannot make two edges.
Ain [REFCLK RST_N RANGE] [refclk_d rst_n_d range_d] control_in
.model control_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* SEQUENCER
* rng and reset leave the wrapper inverted, because every d_cosim output starts at 0.
* Each whole-circuit deck defines the model control_rtl and copies the compiled RTL
* into its run folder. ngspice lowercases the model line, so the deck names the copy
* by a relative lowercase path.
Aseq [refclk_d rst_n_d range_d] [~rng_d rng_b_d ~reset_d fast_d ready_d] control_rtl

* OUTPUTS
* The bridge makes ideal levels; a kit driver cell gives the analog blocks a real
* output resistance and edge.
Aout [rng_d rng_b_d reset_d fast_d ready_d] [rng_a rng_b_a reset_a fast_a ready_a] control_out
.model control_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
Xrng rng_a VSS VSS VDD VDD RNG sky130_fd_sc_hd__buf_2 $ drives the range switches and the bank
Xrng_b rng_b_a VSS VSS VDD VDD RNG_B sky130_fd_sc_hd__buf_2 $ same driver as RNG, so the pair switches together
Xreset reset_a VSS VSS VDD VDD RESET sky130_fd_sc_hd__buf_2 $ drives the tune clamps
Xfast fast_a VSS VSS VDD VDD FAST sky130_fd_sc_hd__buf_2 $ drives the gear switches
Xready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2 $ output pin driver
.ends control
