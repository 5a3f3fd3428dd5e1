* twisq_logic_iq: the I/Q pair's control (rtl/twisq_ctrl_iq.sv) run by Icarus inside ngspice through d_cosim
* Build the model first: make rtl (build/rtl/twisq_logic_iq.vvp)
* Every level is taken against ground, so VSS must be at 0 V. VDDD is a reference pin only: the
* bridges draw nothing from it, and the outputs swing to {vdd}.

.subckt twisq_logic_iq VDDD VSS CLK RST_N CMP_I CMP_Q RANGE RAMP_RST RANGE_SEL CODE_I0 CODE_I1 CODE_I2 CODE_I3 CODE_I4 CODE_I5 CODE_I6 CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 CODE_Q4 CODE_Q5 CODE_Q6 VALID CODE_RANGE

* inputs
Ain [CLK RST_N CMP_I CMP_Q RANGE] [clk_d rst_n_d cmp_i_d cmp_q_d range_d] twisq_logic_iq_in

* the first node of each bracket is the MSB of the Verilog vector
Actrl [clk_d rst_n_d cmp_i_d cmp_q_d range_d]
+ [ramp_rst_d range_sel_d code_i0_d code_i1_d code_i2_d code_i3_d code_i4_d code_i5_d code_i6_d
+ code_q0_d code_q1_d code_q2_d code_q3_d code_q4_d code_q5_d code_q6_d valid_d code_range_d]
+ twisq_logic_iq_vvp

* outputs
Aout [ramp_rst_d range_sel_d code_i0_d code_i1_d code_i2_d code_i3_d code_i4_d code_i5_d code_i6_d
+ code_q0_d code_q1_d code_q2_d code_q3_d code_q4_d code_q5_d code_q6_d valid_d code_range_d]
+ [RAMP_RST RANGE_SEL CODE_I0 CODE_I1 CODE_I2 CODE_I3 CODE_I4 CODE_I5 CODE_I6
+ CODE_Q0 CODE_Q1 CODE_Q2 CODE_Q3 CODE_Q4 CODE_Q5 CODE_Q6 VALID CODE_RANGE] twisq_logic_iq_out
.ends

* The bridges and delays are those of twisq_logic, under names of their own so that both files can
* be read into one deck.
.model twisq_logic_iq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model twisq_logic_iq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model twisq_logic_iq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/twisq_logic_iq.vvp"] delay=300p
