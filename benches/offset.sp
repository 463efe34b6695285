noowattcapsar offset at zero sensor difference and trim 0
.include converter.inc

.control
set values = ( 0 )
set trims = ( 0 )
source $ROOT/benches/conversions.ng
.endc
.end
