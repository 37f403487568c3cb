pukeko-watch stage: one Vernier stage, its LSB and decision offset

.param sdelay=0 iunit=10u

* SUPPLIES AND BIAS
* The unit current reaches the diode through a pfet mirror, as the bias
* mirror's own input does. The decoupling matches the mirror's 2.5 to 3 pF,
* so the firing kick on vbn is the one the chain will see.
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
iref gref 0 {iunit}
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS vbn gref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDEC 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20

* RACE EDGES
vfast fsrc 0 pulse(0 {vdd} 0.3n 100p 100p 3n 6n)
vslow ssrc 0 pulse(0 {vdd} {0.3n+sdelay} 100p 100p 3n 6n)
rfast fsrc fdrive 50
rslow ssrc sdrive 50
XDF fdrive fin vbn vdd 0 fast_element
XDS sdrive sin vbn vdd 0 slow_element

* STAGE UNDER TEST AND ITS LOAD
XDUT fin fout sin sout q vbn vdd 0 vernier_stage
XLOAD fout fnext sout snext qnext vbn vdd 0 vernier_stage
XLF fnext fend vbn vdd 0 fast_element
XLS snext send vbn vdd 0 slow_element
XBQ q 0 0 vdl vdl qbuf sky130_fd_sc_hd__buf_1
XBQN qnext 0 0 vdl vdl qnextbuf sky130_fd_sc_hd__buf_1

.csparam supply={vdd}
.control
save v(fin) v(sin) v(fout) v(sout) v(q)
let half = supply/2

* OFFSET SEARCH
* The slow source is moved until the latch flips. q high means the fast
* edge won, so the switching point lies at an earlier slow edge.
let low = -160p
let high = 40p
let step = 0
while step lt 11
  let middle = (low + high)/2
  alterparam sdelay = $&middle
  reset
  tran 1p 1.6n
  setplot const
  let level = tran.v(q)[length(tran.time)-1]
  if level gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* FIGURES AT THE SWITCHING POINT
let middle = (low + high)/2
alterparam sdelay = $&middle
reset
tran 1p 1.6n
meas tran tfin when v(fin)=half rise=1
meas tran tsin when v(sin)=half rise=1
meas tran tfout when v(fout)=half rise=1
meas tran tsout when v(sout)=half rise=1
setplot const
let tfin = tran.tfin
let tsin = tran.tsin
let tfout = tran.tfout
let tsout = tran.tsout
let fast_ps = (tfout - tfin)*1e12
let slow_ps = (tsout - tsin)*1e12
let lsb_ps = slow_ps - fast_ps
let offset_ps = (tsout - tfout)*1e12
let offset_lsb = offset_ps/lsb_ps
let bracket_ps = (high - low)*1e12
echo "lsb_ps = $&lsb_ps"
echo "fast_element_ps = $&fast_ps"
echo "slow_element_ps = $&slow_ps"
echo "offset_ps = $&offset_ps"
echo "offset_lsb = $&offset_lsb"
echo "bracket_ps = $&bracket_ps"

* CURRENT SHARE OF THE DELAY
* The unit current is raised by 4 % at the same skew; a delay that is all
* charge over current would shrink by 4/104 of itself.
alterparam iunit = 10.4u
reset
tran 1p 1.6n
meas tran tfin2 when v(fin)=half rise=1
meas tran tfout2 when v(fout)=half rise=1
setplot const
let fast2_ps = (tran.tfout2 - tran.tfin2)*1e12
let inverse_current_pct = (fast_ps - fast2_ps)/fast_ps*104/4*100
echo "inverse_current_pct = $&inverse_current_pct"
.endc

.include ../cells/fast_element.spice
.include ../cells/slow_element.spice
.include ../cells/tap_buffer.spice
.include ../cells/nand_latch.spice
.include ../cells/vernier_stage.spice
.end
