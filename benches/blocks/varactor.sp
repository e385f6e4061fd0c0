varactor block testbench: differential capacitance against vtune, selected and unselected
.include ../../cells/varactor_main.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vt=0.6 vsel=0
.csparam supply={vdd}

* supplies and controls, select from a kit buffer
vsup vdd 0 {vdd}
vsel selin 0 {vsel}
xsel sel selin vdd 0 sg13g2_buf_1
vtsrc tunein 0 {vt}
xrtune tunein vtune 0 rppd w=0.5u l=2u
xctune vtune 0 cap_cmim w=13u l=13u
vprobe vtune vtunepin 0
vfsrc fixin 0 0.6
xrfix fixin vfix 0 rppd w=0.5u l=2u
xcfix vfix 0 cap_cmim w=20u l=20u
xrh1 vdd vhalf 0 rppd w=0.5u l=10u
xrh2 vhalf 0 0 rppd w=0.5u l=10u
xchalf vhalf 0 cap_cmim w=20u l=20u

* tank-side drive through 10 ohm, common mode at the core's 0.52 V
vdp dp 0 dc 0.52 ac 0.5
vdn dn 0 dc 0.52 ac -0.5
rdp dp outp 10
rdn dn outn 10

* the largest block of the VCO
xdut outp outn vtunepin vfix vhalf sel vdd 0 varactor_main

.control
set num_threads=1
let w = 2*pi*7.8e9
foreach state 1 0
  if $state = 1
    alterparam vsel=$&supply
    set name = sel
  else
    alterparam vsel=0
    set name = unsel
  end
  foreach tag 30 35 60 85 90
    let v = $tag/100
    alterparam vt=$&v
    reset
    ac lin 1 7.8e9 7.8e9
    let y = (i(vdn) - i(vdp))/2
    let cdiff = imag(y)/w*1e15
    let qdiff = imag(y)/real(y)
    echo "c_{$name}_{$tag}_ff = $&cdiff"
    echo "q_{$name}_{$tag} = $&qdiff"
    destroy all
  end
end

* capacitance that the tuning line sees, selected at 0.6 V
alterparam vsel=$&supply
alterparam vt=0.6
reset
alter vdp ac=0
alter vdn ac=0
alter vtsrc ac=1
ac lin 1 1e6 1e6
let ctune = imag(i(vprobe)/v(vtunepin))/(2*pi*1e6)*1e15
echo "ctune_sel_ff = $&ctune"
.endc
.end
