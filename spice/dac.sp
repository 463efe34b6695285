* Differential 5+5 bridge-capacitor DAC with offset trim array
* Written by spice/generate_dac.py: edit the script and run it again, not this file.

.subckt dac avdd avss reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n

* input buffers
* The buffers of dac9, dac8, dac7 and dac5 also drive n-side MSB plates directly.
XMreset_invp reset_inv reset avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS width for balanced edges
XMreset_invn reset_inv reset avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the controller
XMreset_bufp reset_buf reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMreset_bufn reset_buf reset_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMexcite_invp excite_inv excite avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMexcite_invn excite_inv excite avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMexcite_bufp excite_buf excite_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMexcite_bufn excite_buf excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac9_invp dac9_inv dac9 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac9_invn dac9_inv dac9 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac9_bufp dac9_buf dac9_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac9_bufn dac9_buf dac9_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac8_invp dac8_inv dac8 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac8_invn dac8_inv dac8 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac8_bufp dac8_buf dac8_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac8_bufn dac8_buf dac8_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac7_invp dac7_inv dac7 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac7_invn dac7_inv dac7 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac7_bufp dac7_buf dac7_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac7_bufn dac7_buf dac7_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac6_invp dac6_inv dac6 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_invn dac6_inv dac6 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac6_bufp dac6_buf dac6_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_bufn dac6_buf dac6_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac5_invp dac5_inv dac5 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac5_invn dac5_inv dac5 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac5_bufp dac5_buf dac5_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac5_bufn dac5_buf dac5_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac4_invp dac4_inv dac4 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac4_invn dac4_inv dac4 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac4_bufp dac4_buf dac4_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac4_bufn dac4_buf dac4_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_invp dac3_inv dac3 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac3_invn dac3_inv dac3 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_bufp dac3_buf dac3_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac3_bufn dac3_buf dac3_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_invp dac2_inv dac2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac2_invn dac2_inv dac2 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_bufp dac2_buf dac2_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac2_bufn dac2_buf dac2_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_invp dac1_inv dac1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac1_invn dac1_inv dac1 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_bufp dac1_buf dac1_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac1_bufn dac1_buf dac1_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_invp dac0_inv dac0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac0_invn dac0_inv dac0 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_bufp dac0_buf dac0_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac0_bufn dac0_buf dac0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim6_invp trim6_inv trim6 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim6_invn trim6_inv trim6 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim6_bufp trim6_buf trim6_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim6_bufn trim6_buf trim6_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim5_invp trim5_inv trim5 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim5_invn trim5_inv trim5 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim5_bufp trim5_buf trim5_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim5_bufn trim5_buf trim5_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim4_invp trim4_inv trim4 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim4_invn trim4_inv trim4 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim4_bufp trim4_buf trim4_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim4_bufn trim4_buf trim4_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_invp trim3_inv trim3 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim3_invn trim3_inv trim3 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_bufp trim3_buf trim3_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim3_bufn trim3_buf trim3_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_invp trim2_inv trim2 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim2_invn trim2_inv trim2 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_bufp trim2_buf trim2_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim2_bufn trim2_buf trim2_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_invp trim1_inv trim1 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim1_invn trim1_inv trim1 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_bufp trim1_buf trim1_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim1_bufn trim1_buf trim1_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_invp trim0_inv trim0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim0_invn trim0_inv trim0 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_bufp trim0_buf trim0_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim0_bufn trim0_buf trim0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LSB-node reset, the same held series pair as on the sense nodes
XMreset_p_outer reset_mid_p reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum size, a longer L leaks more in this kit
XMreset_p_inner lsb_p reset_buf reset_mid_p avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_p_hold reset_mid_p reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; only holds the middle node
XMreset_n_outer reset_mid_n reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_n_inner lsb_n reset_buf reset_mid_n avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_n_hold reset_mid_n reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_late_p reset_late reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMreset_late_n reset_late reset_inv avss avss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-down delays the hold devices

* MSB plate drivers
* The 16 and 2 groups of the p side and the 2 group of the n side rest high and the rest low.
* The LSB and trim plates all rest low so that the LSB nodes stay above avss, and with these
* MSB rest states each side still moves by only one LSB unit at excite, equally on both.
XMdac9_p_pa plate_dac9_p excite_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac9_p_pb plate_dac9_p dac9_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac9_p_na plate_dac9_p excite_buf dac9_p_stack avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, same drive as one 0.3 um device
XMdac9_p_nb dac9_p_stack dac9_buf avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac8_p_pa dac8_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, settles far inside 100 ns
XMdac8_p_pb plate_dac8_p dac8_buf dac8_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac8_p_na plate_dac8_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac8_p_nb plate_dac8_p dac8_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac7_p_pa dac7_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac7_p_pb plate_dac7_p dac7_buf dac7_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac7_p_na plate_dac7_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac7_p_nb plate_dac7_p dac7_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac6_p_pa plate_dac6_p excite_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_p_pb plate_dac6_p dac6_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_p_na plate_dac6_p excite_buf dac6_p_stack avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_p_nb dac6_p_stack dac6_buf avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac5_p_pa dac5_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac5_p_pb plate_dac5_p dac5_buf dac5_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac5_p_na plate_dac5_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac5_p_nb plate_dac5_p dac5_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac6_n_pa plate_dac6_n excite_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_n_pb plate_dac6_n dac6_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_n_na plate_dac6_n excite_buf dac6_n_stack avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdac6_n_nb dac6_n_stack dac6_inv avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* LSB plate drivers
XMdac4_p_pa dac4_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac4_p_pb plate_dac4_p dac4_buf dac4_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac4_p_na plate_dac4_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac4_p_nb plate_dac4_p dac4_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_p_pa dac3_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac3_p_pb plate_dac3_p dac3_buf dac3_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac3_p_na plate_dac3_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_p_nb plate_dac3_p dac3_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_p_pa dac2_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac2_p_pb plate_dac2_p dac2_buf dac2_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac2_p_na plate_dac2_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_p_nb plate_dac2_p dac2_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_p_pa dac1_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac1_p_pb plate_dac1_p dac1_buf dac1_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac1_p_na plate_dac1_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_p_nb plate_dac1_p dac1_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_p_pa dac0_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac0_p_pb plate_dac0_p dac0_buf dac0_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac0_p_na plate_dac0_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_p_nb plate_dac0_p dac0_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac4_n_pa dac4_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac4_n_pb plate_dac4_n dac4_inv dac4_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac4_n_na plate_dac4_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac4_n_nb plate_dac4_n dac4_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_n_pa dac3_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac3_n_pb plate_dac3_n dac3_inv dac3_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac3_n_na plate_dac3_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac3_n_nb plate_dac3_n dac3_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_n_pa dac2_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac2_n_pb plate_dac2_n dac2_inv dac2_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac2_n_na plate_dac2_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac2_n_nb plate_dac2_n dac2_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_n_pa dac1_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac1_n_pb plate_dac1_n dac1_inv dac1_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac1_n_na plate_dac1_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac1_n_nb plate_dac1_n dac1_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_n_pa dac0_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac0_n_pb plate_dac0_n dac0_inv dac0_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdac0_n_na plate_dac0_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdac0_n_nb plate_dac0_n dac0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim plate drivers
* The sign bit drives its 64 units inverted, so the p side carries 64 + trim units and the
* n side 63 - trim, both within 3 to 124 for trim -60 to +60.
XMtrim6_p_pa trim6_p_stack excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the plates of 32 or 64 units against the LSB-node kick
XMtrim6_p_pb plate_trim6_p trim6_buf trim6_p_stack avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim6_p_na plate_trim6_p excite_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim6_p_nb plate_trim6_p trim6_buf avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim5_p_pa trim5_p_stack excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim5_p_pb plate_trim5_p trim5_inv trim5_p_stack avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim5_p_na plate_trim5_p excite_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim5_p_nb plate_trim5_p trim5_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim4_p_pa trim4_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim4_p_pb plate_trim4_p trim4_inv trim4_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim4_p_na plate_trim4_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim4_p_nb plate_trim4_p trim4_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_p_pa trim3_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim3_p_pb plate_trim3_p trim3_inv trim3_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim3_p_na plate_trim3_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_p_nb plate_trim3_p trim3_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_p_pa trim2_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim2_p_pb plate_trim2_p trim2_inv trim2_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim2_p_na plate_trim2_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_p_nb plate_trim2_p trim2_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_p_pa trim1_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim1_p_pb plate_trim1_p trim1_inv trim1_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim1_p_na plate_trim1_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_p_nb plate_trim1_p trim1_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_p_pa trim0_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim0_p_pb plate_trim0_p trim0_inv trim0_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim0_p_na plate_trim0_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_p_nb plate_trim0_p trim0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim6_n_pa trim6_n_stack excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim6_n_pb plate_trim6_n trim6_inv trim6_n_stack avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim6_n_na plate_trim6_n excite_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim6_n_nb plate_trim6_n trim6_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim5_n_pa trim5_n_stack excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim5_n_pb plate_trim5_n trim5_buf trim5_n_stack avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim5_n_na plate_trim5_n excite_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim5_n_nb plate_trim5_n trim5_buf avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrim4_n_pa trim4_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim4_n_pb plate_trim4_n trim4_buf trim4_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim4_n_na plate_trim4_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim4_n_nb plate_trim4_n trim4_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_n_pa trim3_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim3_n_pb plate_trim3_n trim3_buf trim3_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim3_n_na plate_trim3_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_n_nb plate_trim3_n trim3_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_n_pa trim2_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim2_n_pb plate_trim2_n trim2_buf trim2_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim2_n_na plate_trim2_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_n_nb plate_trim2_n trim2_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_n_pa trim1_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim1_n_pb plate_trim1_n trim1_buf trim1_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim1_n_na plate_trim1_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_n_nb plate_trim1_n trim1_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_n_pa trim0_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim0_n_pb plate_trim0_n trim0_buf trim0_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtrim0_n_na plate_trim0_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_n_nb plate_trim0_n trim0_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* p array
XCdac9_p_0 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_1 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_2 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_3 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_4 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_5 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_6 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_7 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_8 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_9 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_10 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_11 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_12 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_13 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_14 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac9_p_15 sense_p plate_dac9_p cap_cmim w=4.47u l=4.47u
XCdac8_p_0 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_1 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_2 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_3 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_4 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_5 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_6 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac8_p_7 sense_p plate_dac8_p cap_cmim w=4.47u l=4.47u
XCdac7_p_0 sense_p plate_dac7_p cap_cmim w=4.47u l=4.47u
XCdac7_p_1 sense_p plate_dac7_p cap_cmim w=4.47u l=4.47u
XCdac7_p_2 sense_p plate_dac7_p cap_cmim w=4.47u l=4.47u
XCdac7_p_3 sense_p plate_dac7_p cap_cmim w=4.47u l=4.47u
XCdac6_p_0 sense_p plate_dac6_p cap_cmim w=4.47u l=4.47u
XCdac6_p_1 sense_p plate_dac6_p cap_cmim w=4.47u l=4.47u
XCdac5_p_0 sense_p plate_dac5_p cap_cmim w=4.47u l=4.47u
XCdac4_p_0 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_1 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_2 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_3 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_4 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_5 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_6 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_7 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_8 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_9 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_10 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_11 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_12 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_13 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_14 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac4_p_15 lsb_p plate_dac4_p cap_cmim w=4.47u l=4.47u
XCdac3_p_0 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_1 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_2 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_3 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_4 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_5 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_6 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac3_p_7 lsb_p plate_dac3_p cap_cmim w=4.47u l=4.47u
XCdac2_p_0 lsb_p plate_dac2_p cap_cmim w=4.47u l=4.47u
XCdac2_p_1 lsb_p plate_dac2_p cap_cmim w=4.47u l=4.47u
XCdac2_p_2 lsb_p plate_dac2_p cap_cmim w=4.47u l=4.47u
XCdac2_p_3 lsb_p plate_dac2_p cap_cmim w=4.47u l=4.47u
XCdac1_p_0 lsb_p plate_dac1_p cap_cmim w=4.47u l=4.47u
XCdac1_p_1 lsb_p plate_dac1_p cap_cmim w=4.47u l=4.47u
XCdac0_p_0 lsb_p plate_dac0_p cap_cmim w=4.47u l=4.47u
XClsb_dummy_p lsb_p avss cap_cmim w=4.47u l=4.47u
XCtrim6_p_0 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_1 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_2 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_3 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_4 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_5 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_6 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_7 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_8 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_9 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_10 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_11 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_12 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_13 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_14 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_15 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_16 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_17 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_18 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_19 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_20 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_21 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_22 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_23 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_24 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_25 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_26 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_27 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_28 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_29 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_30 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_31 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_32 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_33 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_34 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_35 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_36 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_37 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_38 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_39 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_40 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_41 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_42 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_43 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_44 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_45 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_46 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_47 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_48 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_49 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_50 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_51 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_52 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_53 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_54 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_55 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_56 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_57 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_58 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_59 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_60 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_61 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_62 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim6_p_63 lsb_p plate_trim6_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_0 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_1 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_2 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_3 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_4 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_5 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_6 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_7 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_8 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_9 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_10 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_11 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_12 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_13 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_14 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_15 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_16 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_17 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_18 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_19 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_20 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_21 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_22 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_23 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_24 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_25 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_26 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_27 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_28 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_29 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_30 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim5_p_31 lsb_p plate_trim5_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_0 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_1 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_2 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_3 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_4 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_5 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_6 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_7 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_8 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_9 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_10 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_11 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_12 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_13 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_14 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim4_p_15 lsb_p plate_trim4_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_0 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_1 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_2 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_3 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_4 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_5 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_6 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim3_p_7 lsb_p plate_trim3_p cap_cmim w=4.47u l=4.47u
XCtrim2_p_0 lsb_p plate_trim2_p cap_cmim w=4.47u l=4.47u
XCtrim2_p_1 lsb_p plate_trim2_p cap_cmim w=4.47u l=4.47u
XCtrim2_p_2 lsb_p plate_trim2_p cap_cmim w=4.47u l=4.47u
XCtrim2_p_3 lsb_p plate_trim2_p cap_cmim w=4.47u l=4.47u
XCtrim1_p_0 lsb_p plate_trim1_p cap_cmim w=4.47u l=4.47u
XCtrim1_p_1 lsb_p plate_trim1_p cap_cmim w=4.47u l=4.47u
XCtrim0_p_0 lsb_p plate_trim0_p cap_cmim w=4.47u l=4.47u
* The bridge is 1/31 of everything on the LSB node, so one LSB unit weighs 1/32 of an MSB unit.
XCbridge_p sense_p lsb_p cap_cmim w=10.22u l=10.22u

* n array
XCdac9_n_0 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_1 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_2 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_3 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_4 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_5 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_6 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_7 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_8 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_9 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_10 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_11 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_12 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_13 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_14 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac9_n_15 sense_n dac9_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_0 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_1 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_2 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_3 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_4 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_5 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_6 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac8_n_7 sense_n dac8_buf cap_cmim w=4.47u l=4.47u
XCdac7_n_0 sense_n dac7_buf cap_cmim w=4.47u l=4.47u
XCdac7_n_1 sense_n dac7_buf cap_cmim w=4.47u l=4.47u
XCdac7_n_2 sense_n dac7_buf cap_cmim w=4.47u l=4.47u
XCdac7_n_3 sense_n dac7_buf cap_cmim w=4.47u l=4.47u
XCdac6_n_0 sense_n plate_dac6_n cap_cmim w=4.47u l=4.47u
XCdac6_n_1 sense_n plate_dac6_n cap_cmim w=4.47u l=4.47u
XCdac5_n_0 sense_n dac5_buf cap_cmim w=4.47u l=4.47u
XCdac4_n_0 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_1 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_2 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_3 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_4 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_5 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_6 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_7 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_8 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_9 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_10 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_11 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_12 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_13 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_14 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac4_n_15 lsb_n plate_dac4_n cap_cmim w=4.47u l=4.47u
XCdac3_n_0 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_1 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_2 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_3 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_4 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_5 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_6 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac3_n_7 lsb_n plate_dac3_n cap_cmim w=4.47u l=4.47u
XCdac2_n_0 lsb_n plate_dac2_n cap_cmim w=4.47u l=4.47u
XCdac2_n_1 lsb_n plate_dac2_n cap_cmim w=4.47u l=4.47u
XCdac2_n_2 lsb_n plate_dac2_n cap_cmim w=4.47u l=4.47u
XCdac2_n_3 lsb_n plate_dac2_n cap_cmim w=4.47u l=4.47u
XCdac1_n_0 lsb_n plate_dac1_n cap_cmim w=4.47u l=4.47u
XCdac1_n_1 lsb_n plate_dac1_n cap_cmim w=4.47u l=4.47u
XCdac0_n_0 lsb_n plate_dac0_n cap_cmim w=4.47u l=4.47u
XClsb_dummy_n lsb_n avss cap_cmim w=4.47u l=4.47u
XCtrim6_n_0 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_1 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_2 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_3 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_4 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_5 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_6 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_7 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_8 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_9 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_10 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_11 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_12 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_13 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_14 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_15 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_16 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_17 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_18 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_19 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_20 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_21 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_22 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_23 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_24 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_25 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_26 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_27 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_28 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_29 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_30 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_31 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_32 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_33 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_34 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_35 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_36 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_37 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_38 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_39 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_40 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_41 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_42 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_43 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_44 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_45 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_46 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_47 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_48 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_49 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_50 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_51 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_52 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_53 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_54 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_55 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_56 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_57 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_58 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_59 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_60 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_61 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_62 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim6_n_63 lsb_n plate_trim6_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_0 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_1 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_2 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_3 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_4 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_5 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_6 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_7 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_8 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_9 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_10 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_11 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_12 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_13 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_14 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_15 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_16 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_17 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_18 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_19 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_20 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_21 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_22 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_23 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_24 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_25 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_26 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_27 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_28 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_29 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_30 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim5_n_31 lsb_n plate_trim5_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_0 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_1 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_2 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_3 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_4 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_5 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_6 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_7 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_8 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_9 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_10 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_11 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_12 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_13 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_14 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim4_n_15 lsb_n plate_trim4_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_0 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_1 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_2 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_3 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_4 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_5 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_6 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim3_n_7 lsb_n plate_trim3_n cap_cmim w=4.47u l=4.47u
XCtrim2_n_0 lsb_n plate_trim2_n cap_cmim w=4.47u l=4.47u
XCtrim2_n_1 lsb_n plate_trim2_n cap_cmim w=4.47u l=4.47u
XCtrim2_n_2 lsb_n plate_trim2_n cap_cmim w=4.47u l=4.47u
XCtrim2_n_3 lsb_n plate_trim2_n cap_cmim w=4.47u l=4.47u
XCtrim1_n_0 lsb_n plate_trim1_n cap_cmim w=4.47u l=4.47u
XCtrim1_n_1 lsb_n plate_trim1_n cap_cmim w=4.47u l=4.47u
XCtrim0_n_0 lsb_n plate_trim0_n cap_cmim w=4.47u l=4.47u
* The bridge is 1/31 of everything on the LSB node, so one LSB unit weighs 1/32 of an MSB unit.
XCbridge_n sense_n lsb_n cap_cmim w=10.22u l=10.22u

* wire and bottom-plate estimates
XCw_sense_p sense_p avss cparasitic c=20f
XCw_lsb_p lsb_p avss cparasitic c=25f
XCw_plate_dac9_p plate_dac9_p avss cparasitic c=9f
XCw_plate_dac8_p plate_dac8_p avss cparasitic c=5f
XCw_plate_dac7_p plate_dac7_p avss cparasitic c=3f
XCw_plate_dac6_p plate_dac6_p avss cparasitic c=2f
XCw_plate_dac5_p plate_dac5_p avss cparasitic c=1.5f
XCw_plate_dac4_p plate_dac4_p avss cparasitic c=9f
XCw_plate_dac3_p plate_dac3_p avss cparasitic c=5f
XCw_plate_dac2_p plate_dac2_p avss cparasitic c=3f
XCw_plate_dac1_p plate_dac1_p avss cparasitic c=2f
XCw_plate_dac0_p plate_dac0_p avss cparasitic c=1.5f
XCw_plate_trim6_p plate_trim6_p avss cparasitic c=33f
XCw_plate_trim5_p plate_trim5_p avss cparasitic c=17f
XCw_plate_trim4_p plate_trim4_p avss cparasitic c=9f
XCw_plate_trim3_p plate_trim3_p avss cparasitic c=5f
XCw_plate_trim2_p plate_trim2_p avss cparasitic c=3f
XCw_plate_trim1_p plate_trim1_p avss cparasitic c=2f
XCw_plate_trim0_p plate_trim0_p avss cparasitic c=1.5f
XCw_sense_n sense_n avss cparasitic c=20f
XCw_lsb_n lsb_n avss cparasitic c=25f
XCw_reset_late reset_late avss cparasitic c=5f
XCw_dac9_buf dac9_buf avss cparasitic c=9f
XCw_dac8_buf dac8_buf avss cparasitic c=5f
XCw_dac7_buf dac7_buf avss cparasitic c=3f
XCw_plate_dac6_n plate_dac6_n avss cparasitic c=2f
XCw_dac5_buf dac5_buf avss cparasitic c=1.5f
XCw_plate_dac4_n plate_dac4_n avss cparasitic c=9f
XCw_plate_dac3_n plate_dac3_n avss cparasitic c=5f
XCw_plate_dac2_n plate_dac2_n avss cparasitic c=3f
XCw_plate_dac1_n plate_dac1_n avss cparasitic c=2f
XCw_plate_dac0_n plate_dac0_n avss cparasitic c=1.5f
XCw_plate_trim6_n plate_trim6_n avss cparasitic c=33f
XCw_plate_trim5_n plate_trim5_n avss cparasitic c=17f
XCw_plate_trim4_n plate_trim4_n avss cparasitic c=9f
XCw_plate_trim3_n plate_trim3_n avss cparasitic c=5f
XCw_plate_trim2_n plate_trim2_n avss cparasitic c=3f
XCw_plate_trim1_n plate_trim1_n avss cparasitic c=2f
XCw_plate_trim0_n plate_trim0_n avss cparasitic c=1.5f

.ends dac
