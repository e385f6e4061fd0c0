MMD testbench: CML drive at 3.9 GHz, modulus sequence from an fdiv-clocked stand-in for the modulator
.include ../../cells/mmd_cell_cml.spice
.include ../../cells/cml_to_cmos.spice
.include ../../cells/mmd_cell_tspc.spice
.include ../../cells/out_buffer.spice

.param fclk=3.9e9 amp=0.165 rsrc=400 dmod=200p
.csparam supply={vdd}
.csparam period={1/fclk}

* Bias generator stand-in. Like the bandgap currents it is V/R on rppd, 100 uA at typical,
* so the bias follows the resistor corner. Its own supply keeps the 100 uA out of the block currents.
vbgref bgref 0 dc 0.495
xrbg bgref bgsense 0 rppd w=1u l=19u
vbgsense bgsense 0 dc 0
vbias vddbias 0 {vdd}

* supplies, one for each block, and bias
vsup vdd 0 {vdd}
vcell0 vdd0 0 {vdd}
vconv vddc 0 {vdd}
vcell1 vdd1 0 {vdd}
vcell2 vdd2 0 {vdd}
vcell3 vdd3 0 {vdd}
vretime vddr 0 {vdd}
fbiasm vddbias ibiasm vbgsense 1
fbiasb vddbias ibiasb vbgsense 1

* The divide-by-2 slave output is a 400 ohm load swinging about 0.26 V at the slow corner.
vcp cp 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {fclk} 0 0 0)
vcn cn 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {fclk} 0 0 180)
rcp cp clkp {rsrc}
rcn cn clkn {rsrc}
xbuf clkp clkn treep treen ibiasb vdd 0 out_buffer
ctreep treep 0 200f
ctreen treen 0 200f

* divider, as in the mmd level
xcell0 clkp clkn p0 mod1 mod0 a0p a0n ibiasm vdd0 0 mmd_cell_cml
xconv a0p a0n ftap vddc 0 cml_to_cmos
xcell1 ftap p1 mod2 mod1 a1 vdd1 0 mmd_cell_tspc
xcell2 a1 p2 mod3 mod2 a2 vdd2 0 mmd_cell_tspc
xcell3 a2 p3 vdd3 mod3 a3 vdd3 0 mmd_cell_tspc
xretime fdivq fdivqn a1 mod3 vddr vddr 0 sg13g2_dfrbp_1
xfdivbuf fdiv fdivq vddr 0 sg13g2_buf_4
cw_a0p a0p 0 3f
cw_a0n a0n 0 3f

* A short kick stands in for the noise that starts the first cell.
ikick 0 xcell0.amp pulse(0 0.3m 0.3n 10p 10p 40p 1)
* The nodeset breaks the symmetric start of the first cell, without it the operating point
* does not converge at the cold slow corner.
.nodeset v(a0p)=1.1 v(a0n)=0.6

* loads: detector flop on fdiv, fast counter on ftap
xpfd pfdq pfdqn fdiv 0 vdd vdd 0 sg13g2_dfrbp_1
cw_fdiv fdiv 0 10f
cftap ftap 0 10f

* Modulator stand-in: a counter on fdiv selects the next word from a table, and flops
* clocked by fdiv after dmod present it through kit buffers, as the MASH output does.
* Counts 0 to 11 hold 16, 22, 25, 26, 30 and 31 for two cycles each, counts 12 to 19
* change the word every cycle (22 30 25 26 29 23 28 24).
afdiv [fdiv] [fdivd] adcfdiv
.model adcfdiv adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
acnt0 cntb0 fdivd zero zero cnt0 cntb0 ffcount
acnt1 cntb1 cntb0 zero zero cnt1 cntb1 ffcount
acnt2 cntb2 cntb1 zero zero cnt2 cntb2 ffcount
acnt3 cntb3 cntb2 zero zero cnt3 cntb3 ffcount
acnt4 cntb4 cntb3 zero zero cnt4 cntb4 ffcount
.model ffcount d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=10p fall_delay=10p)
azero zero pulldown
.model pulldown d_pulldown(load=0)
alut0 [cnt0 cnt1 cnt2 cnt3 cnt4] word0 lut0
alut1 [cnt0 cnt1 cnt2 cnt3 cnt4] word1 lut1
alut2 [cnt0 cnt1 cnt2 cnt3 cnt4] word2 lut2
alut3 [cnt0 cnt1 cnt2 cnt3 cnt4] word3 lut3
.model lut0 d_lut(rise_delay=10p fall_delay=10p input_load=0 table_values="00001100001100101100000000000000")
.model lut1 d_lut(rise_delay=10p fall_delay=10p input_load=0 table_values="00110011111111010100000000000000")
.model lut2 d_lut(rise_delay=10p fall_delay=10p input_load=0 table_values="00110000111111001110000000000000")
.model lut3 d_lut(rise_delay=10p fall_delay=10p input_load=0 table_values="00001111111101111011000000000000")
aout0 word0 fdivd zero zero pd0 pdb0 ffout
aout1 word1 fdivd zero zero pd1 pdb1 ffout
aout2 word2 fdivd zero zero pd2 pdb2 ffout
aout3 word3 fdivd zero zero pd3 pdb3 ffout
.model ffout d_dff(clk_delay={dmod} set_delay=10p reset_delay=10p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0 rise_delay=10p fall_delay=10p)
adac [pd0 pd1 pd2 pd3] [pa0 pa1 pa2 pa3] dacp
.model dacp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=40p t_fall=40p)
xbp0 p0 pa0 vdd 0 sg13g2_buf_2
xbp1 p1 pa1 vdd 0 sg13g2_buf_2
xbp2 p2 pa2 vdd 0 sg13g2_buf_2
xbp3 p3 pa3 vdd 0 sg13g2_buf_2

.control
set num_threads=1
option method=trap
tran 5p 150n 0 5p

* currents of each block over the whole sequence
meas tran i0 avg i(vcell0) from=10n to=150n
meas tran ic avg i(vconv) from=10n to=150n
meas tran i1 avg i(vcell1) from=10n to=150n
meas tran i2 avg i(vcell2) from=10n to=150n
meas tran i3 avg i(vcell3) from=10n to=150n
meas tran ir avg i(vretime) from=10n to=150n
let cur_cml = -i0*1000
let cur_conv = -ic*1000
let cur_tspc1 = -i1*1000
let cur_tspc2 = -i2*1000
let cur_tspc3 = -i3*1000
let cur_retime = -ir*1000
let power_total = (cur_cml+cur_conv+cur_tspc1+cur_tspc2+cur_tspc3+cur_retime)*supply
echo "current_cml_ma = $&cur_cml"
echo "current_conv_ma = $&cur_conv"
echo "current_tspc1_ma = $&cur_tspc1"
echo "current_tspc2_ma = $&cur_tspc2"
echo "current_tspc3_ma = $&cur_tspc3"
echo "current_retime_ma = $&cur_retime"
echo "power_mw = $&power_total"

* count every interval between fdiv rising edges and compare with the word on p
let half = supply/2
let errors = 0
let found16 = 0
let tap16 = 0
let found22 = 0
let found25 = 0
let found26 = 0
let found30 = 0
let found31 = 0
let k = 2
while k < 21
  let kn = k+1
  meas tran ta when v(fdiv)=$&half rise=$&k
  meas tran tb when v(fdiv)=$&half rise=$&kn
  let tmid = (ta+tb)/2
  meas tran q0 find v(p0) at=$&tmid
  meas tran q1 find v(p1) at=$&tmid
  meas tran q2 find v(p2) at=$&tmid
  meas tran q3 find v(p3) at=$&tmid
  let word = 16+8*(q3 gt half)+4*(q2 gt half)+2*(q1 gt half)+(q0 gt half)
  let count = (tb-ta)/period
  if abs(count-word) gt 0.05
    let errors = errors+1
  end
  if word eq 16
    let found16 = count
    meas tran tap_a when v(ftap)=$&half rise=1 td=$&ta
    meas tran tap_b when v(ftap)=$&half rise=5 td=$&ta
    let tap16 = (tap_b-tap_a)/4/period
  end
  if word eq 22
    let found22 = count
  end
  if word eq 25
    let found25 = count
  end
  if word eq 26
    let found26 = count
  end
  if word eq 30
    let found30 = count
  end
  if word eq 31
    let found31 = count
  end
  echo "interval $&k word $&word count $&count"
  let k = k+1
end
echo "ratio_16 = $&found16"
* The fast counter's input: two input periods a cycle with the MMD at 16, so 256
* reference cycles count 128 N
echo "ftap_period_16 = $&tap16"
echo "ratio_22 = $&found22"
echo "ratio_25 = $&found25"
echo "ratio_26 = $&found26"
echo "ratio_30 = $&found30"
echo "ratio_31 = $&found31"
echo "count_errors = $&errors"

* delay from the input edge to fdiv, hop by hop, at the 13th fdiv edge
meas tran tf when v(fdiv)=$&half rise=13
let tfa = tf-0.9e-9
meas tran t1 when v(a1)=$&half rise=1 td=$&tfa
let t1a = t1-0.4e-9
meas tran tt when v(ftap)=$&half rise=1 td=$&t1a
let tta = tt-0.4e-9
let a0diff = v(a0p)-v(a0n)
meas tran t0 when a0diff=0 rise=1 td=$&tta
let t0a = t0-0.2e-9
let ckdiff = v(clkp)-v(clkn)
meas tran tc when ckdiff=0 rise=1 td=$&t0a
let d_cml = (t0-tc)*1e12
let d_conv = (tt-t0)*1e12
let d_tspc = (t1-tt)*1e12
let d_retime = (tf-t1)*1e12
let d_total = (tf-tc)*1e12
echo "delay_cml_ps = $&d_cml"
echo "delay_conv_ps = $&d_conv"
echo "delay_tspc1_ps = $&d_tspc"
echo "delay_retime_ps = $&d_retime"
echo "delay_input_to_fdiv_ps = $&d_total"

* After the 13th edge the word goes from 31 to 22. p3 is read on the a2 edge that follows fdiv,
* the lower bits later.
meas tran t2 when v(a2)=$&half rise=1 td=$&tf
meas tran tp when v(p3)=$&half cross=1 td=$&tf
let p_read = (t2-tf)*1e12
let p_moved = (tp-tf)*1e12
echo "p3_read_after_fdiv_ps = $&p_read"
echo "p_change_after_fdiv_ps = $&p_moved"
.endc
.end
