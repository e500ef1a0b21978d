* narzcd_ctrl and its bridges, joined to the range-change circuit for the transient

* 50 MHz clock with 1 ns edges; reset and the register file, whose waveforms the control block sets
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst_n rst_n 0 pwl(0 0 1 0)
vwe we 0 pwl(0 0 1 0)
vrange1 range1 0 pwl(0 0 1 0)
vrange0 range0 0 pwl(0 0 1 0)
vhyst1 hyst1 0 pwl(0 0 1 0)
vhyst0 hyst0 0 pwl(0 0 1 0)

* port bits in declaration order, the most significant bit of a bus first
asense [clk rst_n we range1 range0 hyst1 hyst0] [clk_d rst_n_d we_d range1_d range0_d hyst1_d hyst0_d] sense
actrl [clk_d rst_n_d we_d range1_d range0_d hyst1_d hyst0_d] [fast_d dcm_d hys1_d hys0_d ready_d cfg_error_d] ctrl
adrive [fast_d dcm_d hys1_d hys0_d ready_d cfg_error_d] [fast_drive dcm_drive hys1_drive hys0_drive ready cfg_error] drive

* bridges and d_cosim default to 1 ns of delay: 50 ps at the inputs, and 0.5 ns for the
* clock gate and flip-flop of the kit; 0.5 ns ramps are a kit buffer on about 0.1 pF of switch gates
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model ctrl d_cosim simulation="ivlng" sim_args=["narzcd_ctrl.vvp"] delay=0.5n
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
