* Burst stimulus for the loop benches
* The clock rises at 2 ns + k x 4 ns. Each burst is released at an edge
* (burst_en rises 2 ns before it), data starts two cycles later, and burst_en
* falls 2 ns after the last bit, so the strobe comes one cycle after the burst.
* The next release is eight cycles after the last bit.
.param rate=1e9 zd=0.5 nbits=64 edge=50p
.param tbit={1/rate}
.param period={zd==0.5 ? 2*tbit : 4*tbit}
.param high={zd==0 ? 4*tbit-2*edge : (1-zd)*period}
.param low={zd==0 ? vdd : 0}
.param release0=42n tburst={40n+nbits*tbit}
.param start0={release0+8n} end0={start0+nbits*tbit}
.param nburst=8 tstop={release0+nburst*tburst}

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 {vdd}

* Clock, reset and burst window, read by the counter as events
Vclock clk 0 pulse(0 {vdd} {2n-edge/2} {edge} {edge} {2n-edge} 4n)
Vreset rst_n 0 pwl(0 0 10n 0 {10n+edge} {vdd})
Vburst burst_en 0 pwl(0 0 {release0-2n} 0 {release0-2n+edge} {vdd} {end0+2n} {vdd} {end0+2n+edge} 0 {release0-2n+tburst} 0) r={release0-2n}

* Data
Vwindow window 0 pwl(0 0 {start0-2*edge} 0 {start0-edge} 1 {end0+edge} 1 {end0+2*edge} 0 {start0-2*edge+tburst} 0) r={start0-2*edge}
Vpattern pattern 0 pwl(0 {low} {start0} {low} {start0+edge} {vdd} {start0+high} {vdd} {start0+high+edge} {low} {start0+period} {low}) r={start0}
Bdata dataideal 0 v={v(pattern)*v(window)}
Xdatadrive dataideal datain vddd vssa digital_driver
