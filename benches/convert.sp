noowattcapsar whole converter on nine sensor values and at both trim ends
.include converter.inc

.control
* The last two conversions take 0 pF to trim -60 and +60, where the code must move by the trim.
set values = ( -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1 0 0 )
set trims = ( 0 0 0 0 0 0 0 0 0 -60 60 )
source $ROOT/benches/conversions.ng
.endc
.end
