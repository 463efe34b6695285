* cdc_core: comparator and metastability detector, the block that is drawn
.include comparator.sp
.include detector.sp

.subckt cdc_core avdd avss latch drop sense_p sense_n decision meta
Xcomparator avdd avss latch drop sense_p sense_n decision ready regen comparator
Xdetector avdd avss latch regen ready meta detector
XCw1 ready avss cparasitic c=1f
XCw2 regen avss cparasitic c=1f
.ends cdc_core
