* noowattcapsar analog top: excitation, bridge DAC and the comparator core
.include excitation.sp
.include dac.sp
.include cdc_core.sp

.subckt cdc_analog avdd avss reset excite latch dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 drive_p drive_n sense_p sense_n decision meta
Xexcitation avdd avss reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd avss reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac

* The comparator drops its latch on its own flag, so a metastable decision burns no crowbar current.
Xcore avdd avss latch meta sense_p sense_n decision meta cdc_core

* sense-node routing between the three blocks
XCwp sense_p avss cparasitic c=20f
XCwn sense_n avss cparasitic c=20f
.ends cdc_analog
