* Model bench: latch trip point
* The latch alone, with 10.5 pF on x and the 2 pF MIM on r, both sampled at
* the rest level and then left floating. Nine strobes search the trip point:
* a light pulse between strobes moves x by 16 mV,
* then half as much each time, down while dec is high and up while it is low.
* One more strobe, whose decision is not read, leads the search.
.include ../../circuits/apc_latch.sp
.include ../lib/laser.sp

.param rest=0.9 edge=50p
.param release=8n searchstrobe=17n searchcycle=7n searchhigh=2n searchstrobes=9
.param tstop={searchstrobe+searchstrobes*searchcycle}

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0

* Rest level and the sample switches onto x and r
Vrest rest 0 {rest}
Vsmp smpideal 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Xsmpdrive smpideal smp vddd vssa digital_driver
Xsmpinvert smp vssa vssa vdda vdda smpb sky130_fd_sc_hd__inv_2
XMsxn rest smp x vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the core's sample switch
XMsxp rest smpb x vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the core's sample switch
XMsrn rest smp r vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the core's sample switch
XMsrp rest smpb r vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the core's sample switch

* Photodiode and core on x, MIM on r
Cx x vssa 10.5p
XCr r vssa sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ as the core's R

* Search charge into x, steered by dec
.param searchcharge={16m*10.5p/0.9n}
Vsearch search 0 pwl(0 0
+ {searchstrobe+searchhigh+1n} 0 {searchstrobe+searchhigh+1n+0.1n} 1 {searchstrobe+searchhigh+1n+0.9n} 1 {searchstrobe+searchhigh+1n+1n} 0
+ {searchstrobe+1*searchcycle+searchhigh+1n} 0 {searchstrobe+1*searchcycle+searchhigh+1n+0.1n} 0.5 {searchstrobe+1*searchcycle+searchhigh+1n+0.9n} 0.5 {searchstrobe+1*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+2*searchcycle+searchhigh+1n} 0 {searchstrobe+2*searchcycle+searchhigh+1n+0.1n} 0.25 {searchstrobe+2*searchcycle+searchhigh+1n+0.9n} 0.25 {searchstrobe+2*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+3*searchcycle+searchhigh+1n} 0 {searchstrobe+3*searchcycle+searchhigh+1n+0.1n} 0.125 {searchstrobe+3*searchcycle+searchhigh+1n+0.9n} 0.125 {searchstrobe+3*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+4*searchcycle+searchhigh+1n} 0 {searchstrobe+4*searchcycle+searchhigh+1n+0.1n} 0.0625 {searchstrobe+4*searchcycle+searchhigh+1n+0.9n} 0.0625 {searchstrobe+4*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+5*searchcycle+searchhigh+1n} 0 {searchstrobe+5*searchcycle+searchhigh+1n+0.1n} 0.03125 {searchstrobe+5*searchcycle+searchhigh+1n+0.9n} 0.03125 {searchstrobe+5*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+6*searchcycle+searchhigh+1n} 0 {searchstrobe+6*searchcycle+searchhigh+1n+0.1n} 0.015625 {searchstrobe+6*searchcycle+searchhigh+1n+0.9n} 0.015625 {searchstrobe+6*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+7*searchcycle+searchhigh+1n} 0 {searchstrobe+7*searchcycle+searchhigh+1n+0.1n} 0.0078125 {searchstrobe+7*searchcycle+searchhigh+1n+0.9n} 0.0078125 {searchstrobe+7*searchcycle+searchhigh+1n+1n} 0)
Bsearch vdda x I = {searchcharge} * v(search) * (1 - 2 * v(dec) / {vdd})

* Strobe through the counter's buf_2
Vstrobe strobeideal 0 pwl(0 0
+ {searchstrobe-searchcycle} 0 {searchstrobe-searchcycle+edge} {vdd} {searchstrobe-searchcycle+searchhigh} {vdd} {searchstrobe-searchcycle+searchhigh+edge} 0
+ {searchstrobe} 0 {searchstrobe+edge} {vdd} {searchstrobe+searchhigh} {vdd} {searchstrobe+searchhigh+edge} 0
+ {searchstrobe+1*searchcycle} 0 {searchstrobe+1*searchcycle+edge} {vdd} {searchstrobe+1*searchcycle+searchhigh} {vdd} {searchstrobe+1*searchcycle+searchhigh+edge} 0
+ {searchstrobe+2*searchcycle} 0 {searchstrobe+2*searchcycle+edge} {vdd} {searchstrobe+2*searchcycle+searchhigh} {vdd} {searchstrobe+2*searchcycle+searchhigh+edge} 0
+ {searchstrobe+3*searchcycle} 0 {searchstrobe+3*searchcycle+edge} {vdd} {searchstrobe+3*searchcycle+searchhigh} {vdd} {searchstrobe+3*searchcycle+searchhigh+edge} 0
+ {searchstrobe+4*searchcycle} 0 {searchstrobe+4*searchcycle+edge} {vdd} {searchstrobe+4*searchcycle+searchhigh} {vdd} {searchstrobe+4*searchcycle+searchhigh+edge} 0
+ {searchstrobe+5*searchcycle} 0 {searchstrobe+5*searchcycle+edge} {vdd} {searchstrobe+5*searchcycle+searchhigh} {vdd} {searchstrobe+5*searchcycle+searchhigh+edge} 0
+ {searchstrobe+6*searchcycle} 0 {searchstrobe+6*searchcycle+edge} {vdd} {searchstrobe+6*searchcycle+searchhigh} {vdd} {searchstrobe+6*searchcycle+searchhigh+edge} 0
+ {searchstrobe+7*searchcycle} 0 {searchstrobe+7*searchcycle+edge} {vdd} {searchstrobe+7*searchcycle+searchhigh} {vdd} {searchstrobe+7*searchcycle+searchhigh+edge} 0
+ {searchstrobe+8*searchcycle} 0 {searchstrobe+8*searchcycle+edge} {vdd} {searchstrobe+8*searchcycle+searchhigh} {vdd} {searchstrobe+8*searchcycle+searchhigh+edge} 0)
Xstrobedrive strobeideal strobe vddd vssa digital_driver

* Latch, with the counter's input as its load
Xlatch x r strobe dec vdda vssa apc_latch
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam searchstrobe={searchstrobe} searchcycle={searchcycle} searchhigh={searchhigh} searchstrobes={searchstrobes}
.csparam supply={vdd}
.tran 20p {tstop} 0 100p
.control
set nobreak
save x r dec
run
let vxr = v(x) - v(r)
let milli = 1e3
echo "latch_supply_v = $&supply"

* X - R before each strobe, dec after it
let k = 0
while k lt searchstrobes
  let before = searchstrobe + k * searchcycle - 1e-10
  let after = searchstrobe + k * searchcycle + searchhigh - 1e-10
  meas tran searchdiff find vxr at=$&before
  meas tran searchdec find v(dec) at=$&after
  let searchmv = searchdiff * milli
  echo "latch_search_mv_$&k = $&searchmv"
  echo "latch_search_dec_$&k = $&searchdec"
  let k = k + 1
end
.endc
.end
