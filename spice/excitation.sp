* Sensor excitation, baseline drive and sense-node reset

.subckt excitation avdd avss reset excite drive_p drive_n sense_p sense_n

* input buffers
XMreset_invp reset_inv reset avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for balanced edges
XMreset_invn reset_inv reset avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the controller
XMreset_bufp reset_buf reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMreset_bufn reset_buf reset_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMexcite_invp excite_inv excite avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMexcite_invn excite_inv excite avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMexcite_bufp excite_buf excite_inv avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives eight switch gates
XMexcite_bufn excite_buf excite_inv avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sensor drives, avss until excite, then avdd
XMdrive_p_up_p drive_p excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; edge under 2 ns, fast beside the 2 kOhm sensor branch
XMdrive_p_up_n drive_p excite_buf avdd avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; helps only the first part of the edge
XMdrive_p_down_n drive_p excite_inv avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; returns the pad and sensor in reset
XMdrive_p_down_p drive_p excite_buf avss avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive_n_up_p drive_n excite_inv avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdrive_n_up_n drive_n excite_buf avdd avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive_n_down_n drive_n excite_inv avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrive_n_down_p drive_n excite_buf avss avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* baseline drives, avdd until excite, then avss
* The pull-down is kept slower than the sensor branch so that the sense node rises before it
* falls. A fast baseline edge pulls the sense node below avss and turns the reset switch on.
XMbase_p_up_p base_p excite_buf avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the baseline in reset, not critical
XMbase_p_up_n base_p excite_inv avdd avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbase_p_down_n base_p excite_buf avss avss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets a 20 ns edge
XMbase_p_down_p base_p excite_inv avss avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbase_n_up_p base_n excite_buf avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbase_n_up_n base_n excite_inv avdd avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbase_n_down_n base_n excite_buf avss avss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbase_n_down_p base_n excite_inv avss avdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* baseline capacitors, top plate on the sense node
XCbase_p sense_p base_p cap_cmim w=27.6u l=27.6u
XCbase_n sense_n base_n cap_cmim w=27.6u l=27.6u

* sense-node reset
* Each switch is two NMOS in series whose middle node is pulled to avdd once reset is low. The
* device on the sense node then sits at a negative Vgs and leaks about a hundred times less.
XMreset_p_outer reset_mid_p reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum size, a longer L leaks more in this kit
XMreset_p_inner sense_p reset_buf reset_mid_p avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_p_hold reset_mid_p reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; only holds the middle node
XMreset_n_outer reset_mid_n reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_n_inner sense_n reset_buf reset_mid_n avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMreset_n_hold reset_mid_n reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The hold devices must turn on only after the switches are off, so reset_late falls slowly.
XMreset_late_p reset_late reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMreset_late_n reset_late reset_inv avss avss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-down delays the falling edge

* wire loads
XCw_base_p base_p avss cparasitic c=10f
XCw_base_n base_n avss cparasitic c=10f
XCw_sense_p sense_p avss cparasitic c=5f
XCw_sense_n sense_n avss cparasitic c=5f
XCw_drive_p drive_p avss cparasitic c=5f
XCw_drive_n drive_n avss cparasitic c=5f
XCw_reset_late reset_late avss cparasitic c=5f

.ends excitation
