* SAR controller in ngspice through d_cosim and Verilator (make cosim builds the library)

.subckt controller dvdd clk rst_n start decision meta reset excite latch
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done decisions3 decisions2 decisions1 decisions0 mts

* Input pins
* Each input carries the gate and wire load of a small flop input, so the comparator and
* detector see a real load.
XCclk clk 0 cparasitic c=5f
XCrst_n rst_n 0 cparasitic c=5f
XCstart start 0 cparasitic c=5f
XCdecision decision 0 cparasitic c=5f
XCmeta meta 0 cparasitic c=5f

Ain [clk rst_n start decision meta]
+ [d_clk d_rst_n d_start d_decision d_meta] controller_in
.model controller_in adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd}
+ rise_delay=10p fall_delay=10p

* Controller
* Bit order and the two inverted bits are given in rtl/sar_cosim.sv.
Acosim [d_clk d_rst_n d_start d_decision d_meta]
+ [~d_reset d_excite d_latch
+  ~d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_done d_decisions3 d_decisions2 d_decisions1 d_decisions0 d_mts] sar_cosim
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* Output pins
* The bridge levels are model parameters and cannot follow the dvdd node, so they take the
* dvdd parameter. The series resistors stand for the drive of a small standard cell.
Aout
+ [d_reset d_excite d_latch
+  d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_done d_decisions3 d_decisions2 d_decisions1 d_decisions0 d_mts]
+ [o_reset o_excite o_latch
+  o_dac9 o_dac8 o_dac7 o_dac6 o_dac5 o_dac4 o_dac3 o_dac2 o_dac1 o_dac0
+  o_code9 o_code8 o_code7 o_code6 o_code5 o_code4 o_code3 o_code2 o_code1 o_code0
+  o_done o_decisions3 o_decisions2 o_decisions1 o_decisions0 o_mts] controller_out
.model controller_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=0.2n t_fall=0.2n

Rreset o_reset reset 1k
Rexcite o_excite excite 1k
Rlatch o_latch latch 1k
Rdac9 o_dac9 dac9 1k
Rdac8 o_dac8 dac8 1k
Rdac7 o_dac7 dac7 1k
Rdac6 o_dac6 dac6 1k
Rdac5 o_dac5 dac5 1k
Rdac4 o_dac4 dac4 1k
Rdac3 o_dac3 dac3 1k
Rdac2 o_dac2 dac2 1k
Rdac1 o_dac1 dac1 1k
Rdac0 o_dac0 dac0 1k
Rcode9 o_code9 code9 1k
Rcode8 o_code8 code8 1k
Rcode7 o_code7 code7 1k
Rcode6 o_code6 code6 1k
Rcode5 o_code5 code5 1k
Rcode4 o_code4 code4 1k
Rcode3 o_code3 code3 1k
Rcode2 o_code2 code2 1k
Rcode1 o_code1 code1 1k
Rcode0 o_code0 code0 1k
Rdone o_done done 1k
Rdecisions3 o_decisions3 decisions3 1k
Rdecisions2 o_decisions2 decisions2 1k
Rdecisions1 o_decisions1 decisions1 1k
Rdecisions0 o_decisions0 decisions0 1k
Rmts o_mts mts 1k

.ends controller
