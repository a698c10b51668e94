.include build/kit/stdcells.spice

.subckt calibration_logic vdd vss clk en cmp buck_en trim0 trim1 trim2 trim3 trim4 cal sw_en ready

* inputs to the cosimulated register-transfer model
ain [clk en cmp buck_en] [dclk den dcmp dbuck] logic_in
.model logic_in adc_bridge (in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1p fall_delay=1p)

* d_cosim puts the first node of a list on the vector's top bit
alogic [dclk den dcmp dbuck] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dsw_en dready] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/wrapper.so" delay=200p

aout [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dsw_en dready] [q4 q3 q2 q1 q0 qcal qsw qready] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p)

* kit buffers give the analog blocks real edges
xb4 q4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 q3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 q2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 q1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 q0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbcal qcal vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xbsw qsw vss vss vdd vdd sw_en sky130_fd_sc_hd__buf_2
xbready qready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

* input pin loads of the register inputs, estimated
ccmp cmp vss 5f
cclk clk vss 5f
.ends calibration_logic
