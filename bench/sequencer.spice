* Sequencer co-simulated in Icarus, with bridges timed like sky130hd cells

* INPUT BRIDGE
* One threshold, so that a slow edge never passes through an unknown state, which Icarus
* would count as a second rising edge.
atoseq [clk rst_n pd_req start lownoise latched_gain] [clk_d rst_n_d pd_req_d start_d lownoise_d latched_gain_d] seq_inputs
.model seq_inputs adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=50p fall_delay=50p)

* SEQUENCER
aseq [clk_d rst_n_d pd_req_d start_d lownoise_d latched_gain_d] [pd_n_d rst_d rld_d az_d win_d smp_d gain_d valid_d rvalid_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cradig_seq.vvp"] delay=0.3n

* OUTPUT DRIVERS
* Each output is a cell's edge behind 1 kOhm of drive. pd comes out of the co-simulation inverted
* and its bridge maps 0 to vdig, because every d_cosim output is still 0 at the operating point,
* which must be the powered-down state that the sequencer's reset gives.
apdseq [pd_n_d] [pd_drive] seq_inverted
.model seq_inverted dac_bridge(out_low={vdig} out_high=0 t_rise=100p t_fall=100p)
afromseq [rst_d rld_d az_d win_d smp_d gain_d valid_d rvalid_d ready_d] [rst_drive rld_drive az_drive win_drive smp_drive gain valid rvalid ready] seq_outputs
.model seq_outputs dac_bridge(out_low=0 out_high={vdig} t_rise=100p t_fall=100p)
rpd pd_drive pd 1k
rrst rst_drive rst 1k
rrld rld_drive rld 1k
raz az_drive az 1k
rwin win_drive win 1k
rsmp smp_drive smp 1k
cgain gain 0 5f
cvalid valid 0 5f
crvalid rvalid 0 5f
cready ready 0 5f
