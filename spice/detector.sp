* detector: metastability detector for the comparator latch
* The race starts when the comparator latch leaves reset (regen). Three latch-like stages, each a
* copy of the comparator cross pair and load released with a fixed imbalance, form a delay that
* follows the latch time constant over the corners. An arbiter decides whether ready or the delay
* came first, and a delay win sets meta, which is held until latch falls.
.subckt detector avdd avss latch regen ready meta

* input buffers
XMlbn latch_b latch avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlbp latch_b latch avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMltn latch_t latch_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMltp latch_t latch_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stage 1
* Long input devices give stages 1 and 2 the slowdown at ff_hot of the ramp-driven hand-off
* in the comparator. Short-channel stages alone leave the flag boundary near 1 LSB there.
XMi1a stage1_node_a regen avss avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wins by 3.3 to 1 in current
XMi1b stage1_node_b regen avss avss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn1a stage1_a stage1_b stage1_node_a avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; cross pair, precharge and loads as in the comparator latch
XMn1b stage1_b stage1_a stage1_node_b avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp1a stage1_a stage1_b avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp1b stage1_b stage1_a avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpr1a stage1_a latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpr1b stage1_b latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpx1a stage1_node_a latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpx1b stage1_node_b latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw1a stage1_a avss cparasitic c=1f
XCw1b stage1_b avss cparasitic c=1f
* copies of the decision inverters, as load only
XMd1an stage1_load_a stage1_a avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1ap stage1_load_a stage1_a avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1bn stage1_load_b stage1_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1bp stage1_load_b stage1_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* done, with the same gate and buffers as ready
XMq1p1 stage1_raw stage1_a avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1p2 stage1_raw stage1_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1n1 stage1_raw stage1_a stage1_s1 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq1n2 stage1_s1 stage1_b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq1n3 stage1_raw stage1_b stage1_s2 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq1n4 stage1_s2 stage1_a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq1bn stage1_done_b stage1_raw avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1bp stage1_done_b stage1_raw avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq1tn trigger2 stage1_done_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1tp trigger2 stage1_done_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwt1 trigger2 avss cparasitic c=1f

* stage 2
XMi2a stage2_node_a trigger2 avss avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2b stage2_node_b trigger2 avss avss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn2a stage2_a stage2_b stage2_node_a avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMn2b stage2_b stage2_a stage2_node_b avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp2a stage2_a stage2_b avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp2b stage2_b stage2_a avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpr2a stage2_a latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpr2b stage2_b latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpx2a stage2_node_a latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpx2b stage2_node_b latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw2a stage2_a avss cparasitic c=1f
XCw2b stage2_b avss cparasitic c=1f
* copies of the decision inverters, as load only
XMd2an stage2_load_a stage2_a avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2ap stage2_load_a stage2_a avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2bn stage2_load_b stage2_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2bp stage2_load_b stage2_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* done, with the same gate and buffers as ready
XMq2p1 stage2_raw stage2_a avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2p2 stage2_raw stage2_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2n1 stage2_raw stage2_a stage2_s1 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2n2 stage2_s1 stage2_b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2n3 stage2_raw stage2_b stage2_s2 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2n4 stage2_s2 stage2_a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2bn stage2_done_b stage2_raw avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2bp stage2_done_b stage2_raw avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq2tn trigger3 stage2_done_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2tp trigger3 stage2_done_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwt2 trigger3 avss cparasitic c=1f

* stage 3
* shorter inputs and a larger imbalance trim the total delay
XMi3a stage3_node_a trigger3 avss avss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3b stage3_node_b trigger3 avss avss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn3a stage3_a stage3_b stage3_node_a avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMn3b stage3_b stage3_a stage3_node_b avss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp3a stage3_a stage3_b avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp3b stage3_b stage3_a avdd avdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpr3a stage3_a latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpr3b stage3_b latch_t avdd avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpx3a stage3_node_a latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpx3b stage3_node_b latch_t avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw3a stage3_a avss cparasitic c=1f
XCw3b stage3_b avss cparasitic c=1f
* copies of the decision inverters, as load only
XMd3an stage3_load_a stage3_a avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3ap stage3_load_a stage3_a avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd3bn stage3_load_b stage3_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3bp stage3_load_b stage3_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* done, with the same gate and buffers as ready
XMq3p1 stage3_raw stage3_a avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3p2 stage3_raw stage3_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3n1 stage3_raw stage3_a stage3_s1 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq3n2 stage3_s1 stage3_b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq3n3 stage3_raw stage3_b stage3_s2 avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq3n4 stage3_s2 stage3_a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq3bn stage3_done_b stage3_raw avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3bp stage3_done_b stage3_raw avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq3tn delay stage3_done_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3tp delay stage3_done_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwt3 delay avss cparasitic c=1f

* arbiter
XMa1p grant_ready ready avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; cross-coupled NAND pair, the first request pulls its grant low
XMa2p grant_ready grant_delay avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa1n grant_ready ready arb_s1 avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa2n arb_s1 grant_delay avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa3p grant_delay delay avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa4p grant_delay grant_ready avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa3n grant_delay delay arb_s2 avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa4n arb_s2 grant_ready avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwg1 grant_ready avss cparasitic c=0.5f
XCwg2 grant_delay avss cparasitic c=0.5f

* delay won
XMsetn set grant_delay avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsetp set grant_delay avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* flag latch, cleared while latch is low
XMf1p flag_s1 latch_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2p flag flag_b flag_s1 avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1n flag latch_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf2n flag flag_b avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf3p flag_s2 set avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4p flag_b flag flag_s2 avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3n flag_b set avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf4n flag_b flag avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output
XMmbn meta_b flag avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmbp meta_b flag avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmon meta meta_b avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmop meta meta_b avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends detector
