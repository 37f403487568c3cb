.subckt initial_delay ain aout bin bout vbn vdd vss
* L1 PATH
XA1 ain a1 vbn vdd vss lag_element
XA2 a1 a2 vbn vdd vss lag_element
XA3 a2 a3 vbn vdd vss lag_element
XA4 a3 a4 vbn vdd vss lag_element
XA5 a4 a5 vbn vdd vss lag_element
XA6 a5 a6 vbn vdd vss lag_element
XA7 a6 a7 vbn vdd vss lag_element
XA8 a7 a8 vbn vdd vss lag_element
XA9 a8 a9 vbn vdd vss lag_element
XA10 a9 a10 vbn vdd vss lag_element
XA11 a10 a11 vbn vdd vss lag_element
XA12 a11 aout vbn vdd vss lag_element

* L2 PATH
XB1 bin b1 vbn vdd vss fast_element
XB2 b1 b2 vbn vdd vss fast_element
XB3 b2 b3 vbn vdd vss fast_element
XB4 b3 b4 vbn vdd vss fast_element
XB5 b4 b5 vbn vdd vss fast_element
XB6 b5 b6 vbn vdd vss fast_element
XB7 b6 b7 vbn vdd vss fast_element
XB8 b7 b8 vbn vdd vss fast_element
XB9 b8 b9 vbn vdd vss fast_element
XB10 b9 b10 vbn vdd vss fast_element
XB11 b10 b11 vbn vdd vss fast_element
XB12 b11 bout vbn vdd vss fast_element

* TAP LOADS
* Every inner node carries a tap buffer, so both paths see the load of a chain node
XTA1 a1 ta1 vdd vss tap_buffer
XTB1 b1 tb1 vdd vss tap_buffer
XTA2 a2 ta2 vdd vss tap_buffer
XTB2 b2 tb2 vdd vss tap_buffer
XTA3 a3 ta3 vdd vss tap_buffer
XTB3 b3 tb3 vdd vss tap_buffer
XTA4 a4 ta4 vdd vss tap_buffer
XTB4 b4 tb4 vdd vss tap_buffer
XTA5 a5 ta5 vdd vss tap_buffer
XTB5 b5 tb5 vdd vss tap_buffer
XTA6 a6 ta6 vdd vss tap_buffer
XTB6 b6 tb6 vdd vss tap_buffer
XTA7 a7 ta7 vdd vss tap_buffer
XTB7 b7 tb7 vdd vss tap_buffer
XTA8 a8 ta8 vdd vss tap_buffer
XTB8 b8 tb8 vdd vss tap_buffer
XTA9 a9 ta9 vdd vss tap_buffer
XTB9 b9 tb9 vdd vss tap_buffer
XTA10 a10 ta10 vdd vss tap_buffer
XTB10 b10 tb10 vdd vss tap_buffer
XTA11 a11 ta11 vdd vss tap_buffer
XTB11 b11 tb11 vdd vss tap_buffer
.ends initial_delay
