* Bench stand-in for dac, valid only at code 512 and trim 0 with dac0 as the one input that steps

* At this code each bottom plate rests on a rail or moves once at excite. Plates that do the same
* share one driver, sized to hold them as the gates of dac do while the reset switches open, and
* each unit keeps its top plate and its place in the netlist. The other data and trim inputs drive
* nothing here.
.subckt dac_network avdd avss reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n

* input buffers
XMreset_invp reset_inv reset avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMreset_invn reset_inv reset avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMreset_bufp reset_buf reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMreset_bufn reset_buf reset_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMexcite_invp excite_inv excite avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMexcite_invn excite_inv excite avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMexcite_bufp excite_buf excite_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMexcite_bufn excite_buf excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMdac0_invp dac0_inv dac0 avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMdac0_invn dac0_inv dac0 avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMdac0_bufp dac0_buf dac0_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMdac0_bufn dac0_buf dac0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac

* LSB-node reset
XMreset_p_outer reset_mid_p reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_p_inner lsb_p reset_buf reset_mid_p avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_p_hold reset_mid_p reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_n_outer reset_mid_n reset_buf avss avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_n_inner lsb_n reset_buf reset_mid_n avss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_n_hold reset_mid_n reset_late avdd avdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac
XMreset_late_p reset_late reset_inv avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as in dac
XMreset_late_n reset_late reset_inv avss avss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in dac

* plates that move at excite
* As in dac, the lower transistor of the dac9 gate takes its gate from the n-side dac9 plate. That
* plate is kicked about 0.17 V above avdd at excite, which speeds up this edge at every corner.
XMfall_p_up plate_fall_p excite_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the dac9 gate's pull-up
XMfall_p_down plate_fall_p excite_buf fall_p_stack avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the dac9 gate's series pair
XMfall_p_held fall_p_stack plate_high_n avss avss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the dac9 gate's series pair
XMrise_p_up plate_rise_p excite_inv avdd avdd sg13_lv_pmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u ; halfway as dac8, dac7 and dac5 on average
XMrise_p_down plate_rise_p excite_inv avss avss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; their three 0.3 um pull-downs
XMlsb_rise_p_up plate_lsb_rise_p excite_inv avdd avdd sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; halfway as dac4 to dac1 and trim6 on average
XMlsb_rise_p_down plate_lsb_rise_p excite_inv avss avss sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; their pull-downs
XMfall_n_up plate_fall_n excite_buf avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the n-side dac6 gate's pull-up
XMfall_n_down plate_fall_n excite_buf avss avss sg13_lv_nmos w=0.33u l=0.13u as=0.1122p ad=0.1122p ps=1.34u pd=1.34u ; halfway as dac6
XMlsb_rise_n_up plate_lsb_rise_n excite_inv avdd avdd sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u ; halfway as trim5 to trim0 on average
XMlsb_rise_n_down plate_lsb_rise_n excite_inv avss avss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; their pull-downs
Cgates_excite_inv excite_inv avss 48f ; gates of the plate drivers left out, so that excite_inv falls as in dac
Cgates_excite_buf excite_buf avss 3f ; the same for excite_buf

* plates that rest on a rail
XMhigh_p plate_high_p avss avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; the dac6 gate's two 0.6 um pull-ups
XMlsb_low_p plate_lsb_low_p avdd avss avss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; the pull-downs of trim5 to trim0
XMhigh_n plate_high_n avss avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the dac9 buffer's pull-up
XMlow_n plate_low_n avdd avss avss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; the dac8, dac7 and dac5 buffers' pull-downs
XMlsb_low_n plate_lsb_low_n avdd avss avss sg13_lv_nmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u pd=9.48u ; the pull-downs of dac4 to dac1 and trim6

* dac0 plate drivers
XMdac0_p_pa dac0_p_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as in dac
XMdac0_p_pb plate_dac0_p dac0_buf dac0_p_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as in dac
XMdac0_p_na plate_dac0_p excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMdac0_p_nb plate_dac0_p dac0_buf avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMdac0_n_pa dac0_n_stack excite_inv avdd avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as in dac
XMdac0_n_pb plate_dac0_n dac0_inv dac0_n_stack avdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as in dac
XMdac0_n_na plate_dac0_n excite_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac
XMdac0_n_nb plate_dac0_n dac0_inv avss avss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in dac

* mismatch draws of the transistors left out
* ngspice draws mismatch in netlist order, and it also draws for the lines of a false branch. This
* branch is never built but takes the draws of the 160 transistors of dac that are not here, so a
* seed gives the units below and the core the same values as beside the whole DAC.
.if (0)
Xdrawn_128 avss draws128
Xdrawn_32 avss draws32
.endif

* p array, bit by bit in the order of dac
Xdac9_p sense_p plate_fall_p units16 ; falls at excite
Xdac8_p sense_p plate_rise_p units8 ; rises at excite
Xdac7_p sense_p plate_rise_p units4 ; rises at excite
Xdac6_p sense_p plate_high_p units2 ; rests high
XCdac5_p sense_p plate_rise_p cap_cmim w=4.47u l=4.47u ; rises at excite
Xdac4_p lsb_p plate_lsb_rise_p units16 ; rises at excite
Xdac3_p lsb_p plate_lsb_rise_p units8 ; rises at excite
Xdac2_p lsb_p plate_lsb_rise_p units4 ; rises at excite
Xdac1_p lsb_p plate_lsb_rise_p units2 ; rises at excite
XCdac0_p lsb_p plate_dac0_p cap_cmim w=4.47u l=4.47u ; rises at excite, falls with dac0
XClsb_dummy_p lsb_p avss cap_cmim w=4.47u l=4.47u ; as in dac
Xtrim6_p lsb_p plate_lsb_rise_p units64 ; rises at excite
Xtrim5_p lsb_p plate_lsb_low_p units32 ; rests low
Xtrim4_p lsb_p plate_lsb_low_p units16 ; rests low
Xtrim3_p lsb_p plate_lsb_low_p units8 ; rests low
Xtrim2_p lsb_p plate_lsb_low_p units4 ; rests low
Xtrim1_p lsb_p plate_lsb_low_p units2 ; rests low
XCtrim0_p lsb_p plate_lsb_low_p cap_cmim w=4.47u l=4.47u ; rests low
XCbridge_p sense_p lsb_p cap_cmim w=10.22u l=10.22u ; as in dac

* n array
Xdac9_n sense_n plate_high_n units16 ; rests high
Xdac8_n sense_n plate_low_n units8 ; rests low
Xdac7_n sense_n plate_low_n units4 ; rests low
Xdac6_n sense_n plate_fall_n units2 ; falls at excite
XCdac5_n sense_n plate_low_n cap_cmim w=4.47u l=4.47u ; rests low
Xdac4_n lsb_n plate_lsb_low_n units16 ; rests low
Xdac3_n lsb_n plate_lsb_low_n units8 ; rests low
Xdac2_n lsb_n plate_lsb_low_n units4 ; rests low
Xdac1_n lsb_n plate_lsb_low_n units2 ; rests low
XCdac0_n lsb_n plate_dac0_n cap_cmim w=4.47u l=4.47u ; rises with dac0
XClsb_dummy_n lsb_n avss cap_cmim w=4.47u l=4.47u ; as in dac
Xtrim6_n lsb_n plate_lsb_low_n units64 ; rests low
Xtrim5_n lsb_n plate_lsb_rise_n units32 ; rises at excite
Xtrim4_n lsb_n plate_lsb_rise_n units16 ; rises at excite
Xtrim3_n lsb_n plate_lsb_rise_n units8 ; rises at excite
Xtrim2_n lsb_n plate_lsb_rise_n units4 ; rises at excite
Xtrim1_n lsb_n plate_lsb_rise_n units2 ; rises at excite
XCtrim0_n lsb_n plate_lsb_rise_n cap_cmim w=4.47u l=4.47u ; rises at excite
XCbridge_n sense_n lsb_n cap_cmim w=10.22u l=10.22u ; as in dac

* wire and bottom-plate estimates
XCw_sense_p sense_p avss cparasitic c=20f ; as in dac
XCw_lsb_p lsb_p avss cparasitic c=25f ; as in dac
XCw_sense_n sense_n avss cparasitic c=20f ; as in dac
XCw_lsb_n lsb_n avss cparasitic c=25f ; as in dac
XCw_reset_late reset_late avss cparasitic c=5f ; as in dac
XCw_plate_fall_p plate_fall_p avss cparasitic c=9f ; the plate wire of dac9
XCw_plate_rise_p plate_rise_p avss cparasitic c=9.5f ; the plate wires of dac8, dac7 and dac5
XCw_plate_fall_n plate_fall_n avss cparasitic c=2f ; the plate wire of dac6
XCw_plate_lsb_rise_p plate_lsb_rise_p avss cparasitic c=52f ; the plate wires of dac4 to dac1 and trim6
XCw_plate_lsb_rise_n plate_lsb_rise_n avss cparasitic c=37.5f ; the plate wires of trim5 to trim0
XCw_plate_high_p plate_high_p avss cparasitic c=2f ; the plate wire of dac6
XCw_plate_lsb_low_p plate_lsb_low_p avss cparasitic c=37.5f ; the plate wires of trim5 to trim0
XCw_plate_high_n plate_high_n avss cparasitic c=9f ; the plate wire of dac9
XCw_plate_low_n plate_low_n avss cparasitic c=9.5f ; the plate wires of dac8, dac7 and dac5
XCw_plate_lsb_low_n plate_lsb_low_n avss cparasitic c=52f ; the plate wires of dac4 to dac1 and trim6
XCw_plate_dac0_p plate_dac0_p avss cparasitic c=1.5f ; as in dac
XCw_plate_dac0_n plate_dac0_n avss cparasitic c=1.5f ; as in dac

.ends dac_network

* repeated units, so that each draws its own mismatch as in dac
.subckt units2 top bottom
XC0 top bottom cap_cmim w=4.47u l=4.47u
XC1 top bottom cap_cmim w=4.47u l=4.47u
.ends units2

.subckt units4 top bottom
X0 top bottom units2
X1 top bottom units2
.ends units4

.subckt units8 top bottom
X0 top bottom units4
X1 top bottom units4
.ends units8

.subckt units16 top bottom
X0 top bottom units8
X1 top bottom units8
.ends units16

.subckt units32 top bottom
X0 top bottom units16
X1 top bottom units16
.ends units32

.subckt units64 top bottom
X0 top bottom units32
X1 top bottom units32
.ends units64

* mismatch draws of transistors, instantiated only in a false branch
.subckt draws1 node
XM0 node node node node sg13_lv_nmos w=0.3u l=0.13u
.ends draws1

.subckt draws2 node
X0 node draws1
X1 node draws1
.ends draws2

.subckt draws4 node
X0 node draws2
X1 node draws2
.ends draws4

.subckt draws8 node
X0 node draws4
X1 node draws4
.ends draws8

.subckt draws16 node
X0 node draws8
X1 node draws8
.ends draws16

.subckt draws32 node
X0 node draws16
X1 node draws16
.ends draws32

.subckt draws64 node
X0 node draws32
X1 node draws32
.ends draws64

.subckt draws128 node
X0 node draws64
X1 node draws64
.ends draws128
