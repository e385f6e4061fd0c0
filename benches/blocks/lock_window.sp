Lock window testbench: flag thresholds and flags, driven by the detector as in the loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/pfd.spice
.include ../../cells/lock_window.spice

* Cycle K starts at 1.2 ns + K x 6.6667 ns. In the flag run the divider is 1.18 ns and
* then 4 ns late, and then the reference is 1.18 ns and 4 ns late. The threshold
* searches replace both sources with cycle 0 alone.
.csparam supply={vdd}

* supplies, detector and window on their own source
vddf vddf 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}

* reference and divider with 50 ps edges, 2 ns high, into kit buffers
vref refi 0 pwl(0 0
+ 1.2000n 0 1.2500n {vdd} 3.2000n {vdd} 3.2500n 0
+ 7.8667n 0 7.9167n {vdd} 9.8667n {vdd} 9.9167n 0
+ 15.7134n 0 15.7634n {vdd} 17.7134n {vdd} 17.7634n 0
+ 25.2001n 0 25.2501n {vdd} 27.2001n {vdd} 27.2501n 0)
vdiv divi 0 pwl(0 0
+ 2.3800n 0 2.4300n {vdd} 4.3800n {vdd} 4.4300n 0
+ 11.8667n 0 11.9167n {vdd} 13.8667n {vdd} 13.9167n 0
+ 14.5334n 0 14.5834n {vdd} 16.5334n {vdd} 16.5834n 0
+ 21.2001n 0 21.2501n {vdd} 23.2001n {vdd} 23.2501n 0)
xbref ref refi vddl 0 sg13g2_buf_2
xbdiv div divi vddl 0 sg13g2_buf_2
cw_ref ref 0 5f
cw_div div 0 5f

* hold clears the detector and both flags for the first 0.5 ns, and again from 1 ns
* before the end of cycle 3
vhold holdi 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 27.8668n 0 27.9168n {vdd})
xbhold hold holdi vddl 0 sg13g2_buf_1

* detector into the window, as in the analog top level. The pump's four switch gates
* load the detector as MOS capacitors of the same size, because the whole pump with
* its bias generator doubled the time of every run.
xpfd ref div hold up upb dn dnb vddf 0 pfd
xload_up vddp up vddp vddp sg13_lv_pmos w=64u ng=16 l=0.13u
xload_upb vddp upb vddp vddp sg13_lv_pmos w=64u ng=16 l=0.13u
xload_dn 0 dn 0 0 sg13_lv_nmos w=40u ng=16 l=0.13u
xload_dnb 0 dnb 0 0 sg13_lv_nmos w=40u ng=16 l=0.13u
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
xwindow up dn hold up_wide dn_wide vddf 0 lock_window

* the logic's synchroniser flops as loads
vclock clock 0 0
xsync_up up_q up_qn clock up_wide vddl vddl 0 sg13g2_dfrbp_1
xsync_dn dn_q dn_qn clock dn_wide vddl vddl 0 sg13g2_dfrbp_1
cw_up_wide up_wide 0 10f
cw_dn_wide dn_wide 0 10f

.options method=trap

.control
set num_threads=1
let half = supply/2
set half_text = "$&half"
set early_pwl = "0 0 1.2n 0 1.25n $&supply 3.2n $&supply 3.25n 0"

* Flag run: the flags of cycles 0 to 2 are read 0.3 ns after the next cycle starts,
* before that cycle's pulses reach the flops, those of cycle 3 before hold rises, and
* then again 1 ns into hold. A difference of 1.18 ns, the widest in lock at any corner,
* must leave both flags low and clear a flag that is set; 4 ns must set the late
* side's flag, and hold clears it.
tran 1p 29n 0 10p
let read_at = vector(5)
let read_at[0] = 8.1667e-9
let read_at[1] = 14.8334e-9
let read_at[2] = 21.5001e-9
let read_at[3] = 26.7668e-9
let read_at[4] = 28.8668e-9
let expected_up = vector(5)*0
let expected_dn = vector(5)*0
let expected_up[1] = 1
let expected_dn[3] = 1
let errors = 0
let k = 0
while k lt 5
  let tread = read_at[k]
  meas tran up_flag find v(up_wide) at=$&tread
  meas tran dn_flag find v(dn_wide) at=$&tread
  let up_set = up_flag gt half
  let dn_set = dn_flag gt half
  if up_set ne expected_up[k] or dn_set ne expected_dn[k]
    echo "flag error in read $&k: up $&up_flag V, down $&dn_flag V"
    let errors = errors + 1
  end
  let k = k + 1
end
echo "flag_errors = $&errors"

* the shorter pulse of cycles 0 and 2 is the detector's reset
meas tran reset_dn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran reset_up trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
let x = reset_dn*1e9
echo "reset_width_dn_ns = $&x"
let x = reset_up*1e9
echo "reset_width_up_ns = $&x"

* Thresholds: the offset in cycle 0 at which the late side's flag sets, by bisection
* from 0.8 to 3.8 ns (seven runs, to 23 ps), read at 7 ns. The other edge stays at
* 1.2 ns. The sources are altered in place, so the circuit is not loaded again.
alter @vref[pwl] = [ $early_pwl ]
set low = 0.8e-9
set high = 3.8e-9
repeat 7
  let offset = ($low + $high)/2
  set offset_text = "$&offset"
  let late = 1.2e-9 + offset
  let late_top = late + 50e-12
  let late_fall = late + 2e-9
  let late_end = late + 2.05e-9
  alter @vdiv[pwl] = [ 0 0 $&late 0 $&late_top $&supply $&late_fall $&supply $&late_end 0 ]
  tran 1p 7.1n 0 20p
  meas tran flag find v(up_wide) at=7n
  if flag gt $half_text
    set high = "$offset_text"
  else
    set low = "$offset_text"
  end
end
let threshold_up = ($low + $high)/2*1e9
set threshold_up_text = "$&threshold_up"
echo "threshold_up_ns = $&threshold_up"

alter @vdiv[pwl] = [ $early_pwl ]
set low = 0.8e-9
set high = 3.8e-9
repeat 7
  let offset = ($low + $high)/2
  set offset_text = "$&offset"
  let late = 1.2e-9 + offset
  let late_top = late + 50e-12
  let late_fall = late + 2e-9
  let late_end = late + 2.05e-9
  alter @vref[pwl] = [ 0 0 $&late 0 $&late_top $&supply $&late_fall $&supply $&late_end 0 ]
  tran 1p 7.1n 0 20p
  meas tran flag find v(dn_wide) at=7n
  if flag gt $half_text
    set high = "$offset_text"
  else
    set low = "$offset_text"
  end
end
let threshold_dn = ($low + $high)/2*1e9
echo "threshold_dn_ns = $&threshold_dn"

let lowest = threshold_dn
let highest = $threshold_up_text
if $threshold_up_text lt threshold_dn
  let lowest = $threshold_up_text
  let highest = threshold_dn
end
echo "threshold_low_ns = $&lowest"
echo "threshold_high_ns = $&highest"
.endc
.end
