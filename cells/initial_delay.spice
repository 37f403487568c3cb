.include fast_element.spice
.include tap_buffer.spice

.subckt initial_delay in out vbn vbp vdd vss
* five chain elements with their tap loads, about 33 LSB at typical
XE1 in d1 vbn vbp vdd vss fast_element
XE2 d1 d2 vbn vbp vdd vss fast_element
XE3 d2 d3 vbn vbp vdd vss fast_element
XE4 d3 d4 vbn vbp vdd vss fast_element
XE5 d4 out vbn vbp vdd vss fast_element
XT1 d1 t1 vdd vss tap_buffer
XT2 d2 t2 vdd vss tap_buffer
XT3 d3 t3 vdd vss tap_buffer
XT4 d4 t4 vdd vss tap_buffer
XT5 out t5 vdd vss tap_buffer
.ends initial_delay
