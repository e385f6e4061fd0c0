* Behavioural third-order loop filter: R1 C1 parallel C2, then R3 C3

.subckt loop_filter_behavioural in out vpre pre vss r1=9.65k c1=80p c2=1.3p r3=28.7k c3=0.22p

r1 in zero {r1}
c1 zero vss {c1}
c2 in vss {c2}
r3 in out {r3}
c3 out vss {c3}

* Precharge of every capacitor to vpre
sin vpre in pre vss precharge
szero vpre zero pre vss precharge
sout vpre out pre vss precharge
.model precharge sw vt={vdd / 2} vh=0.05 ron=100 roff=1e12

.ends loop_filter_behavioural
