* comparator: double-tail dynamic comparator with a PMOS input pair
.subckt comparator avdd avss latch drop sense_p sense_n decision ready regen ramp_p ramp_n

* input buffers
XMlbn latch_b latch avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the controller
XMlbp latch_b latch avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for balanced edges
XMdbn drop_b drop avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdbp drop_b drop avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdtn drop_t drop_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdtp drop_t drop_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable = latch and not drop
XMen1 enable latch_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMen2 enable drop_t avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMen3 enable_s latch_b avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times the NMOS
XMen4 enable drop_t enable_s avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMebn enable_b enable avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the tail and both ramp resets
XMebp enable_b enable avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first stage
XMtail tail enable_b avdd avdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L sets a few uA a side, near weak inversion
* input quad, bulk on the tail for headroom at low sense levels
XM1a ramp_p sense_p tail tail sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; W/L 120 a side keeps gm/I near its weak-inversion limit, 4.8 um2 a side keeps sigma near 1 mV
XM1b ramp_p sense_p tail tail sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2a ramp_n sense_n tail tail sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2b ramp_n sense_n tail tail sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMr1 ramp_p enable_b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties 175 fF in a few ns after drop
XMr2 ramp_n enable_b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* integration capacitors
* About 175 fF a node with the device loads. The pair already works near its gm/I limit, so the
* first stage's noise falls only as the root of this capacitance while the latch's own terms hardly
* move. 150 fF holds ff, 1.08 V, 85 C with bcs capacitors near 0.41 LSB of noise.
XC1 ramp_p avss cap_cmim w=10u l=10u ; 150 fF
XC2 ramp_n avss cap_cmim w=10u l=10u

* latch
XMi1 node_p ramp_p avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns on near Vtn, which sets the hand-off level
XMi2 node_n ramp_n avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 out_p out_n node_p avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; small cross pair for a short tau, the detector stages copy it
XMn2 out_n out_p node_n avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp1 out_p out_n avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp2 out_n out_p avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpr1 out_p enable avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge, sized for reset in under 1 ns
XMpr2 out_n enable avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Precharge the stack nodes as well, so that the regen gate on them sees a full swing and leaks nothing in reset.
XMpx1 node_p enable avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the node is small
XMpx2 node_n enable avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* decision, with a dummy inverter to balance the latch load
XMon1 decision_b out_p avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverters keep the latch load light
XMop1 decision_b out_p avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMon2 decision out_n avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMop2 decision out_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ready: NAND with a low trip point, so a latch hanging near mid-rail does not count as resolved
* Two stacks in opposite order keep the latch load symmetric.
XMrdp1 ready_raw out_p avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak long PMOS pulls the trip point down
XMrdp2 ready_raw out_n avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrdn1 ready_raw out_p ready_s1 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; strong stacks against the weak PMOS
XMrdn2 ready_s1 out_n avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrdn3 ready_raw out_n ready_s2 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrdn4 ready_s2 out_p avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrbn1 ready_b ready_raw avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbp1 ready_b ready_raw avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrbn2 ready ready_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbp2 ready ready_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* foot, closed by regen
* Once either stack node has fallen, both are pulled to avss, so the cross pair regenerates from a
* fixed drive whatever the ramp is doing. The detector's replica latch has the same foot.
XMft1 node_p regen foot_p avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong against the input devices near threshold
XMfe1 foot_p enable avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens in reset, else regen would hold itself
XMft2 node_n regen foot_n avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfe2 foot_n enable avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regen: set when either stack node falls, which is the latch leaving reset
* It is taken from the stack nodes, not the outputs, because the outputs of a hanging latch sit
* close to any trip point that an output gate can have at ss_cold.
XMrgp1 regen_raw node_p avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; plain NAND, trips near mid-rail of the node swing
XMrgp2 regen_raw node_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrgn1 regen_raw node_p regen_s1 avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrgn2 regen_s1 node_n avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrgn3 regen_raw node_n regen_s2 avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrgn4 regen_s2 node_p avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgbn1 regen_b regen_raw avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgbp1 regen_b regen_raw avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgbn2 regen regen_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgbp2 regen regen_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends comparator
