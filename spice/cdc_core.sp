* cdc_core: comparator and metastability detector, the block that is drawn
.include comparator.sp
.include detector.sp

.subckt cdc_core avdd avss latch drop sense_p sense_n decision meta
Xcomparator avdd avss latch drop sense_p sense_n decision ready regen ramp_p ramp_n comparator
Xdetector avdd avss latch regen ready meta detector
.ends cdc_core
