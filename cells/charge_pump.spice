* Current-steering charge pump with replica matching and a sinking offset
.subckt charge_pump up upb dn dnb out ibias vdd vss

* reference, 20 uA per 7.5 um finger
xrefc ibias vcas nrs vss sg13_lv_nmos w=37.5u ng=5 l=0.5u ; cascoded diode, takes the 100 uA from bias_gen
xrefw nrs vdd nref vss sg13_lv_nmos w=5u ng=2 l=0.13u ; held on, stands for the down switch
xref nref ibias vss vss sg13_lv_nmos w=37.5u ng=5 l=1u ; unit finger of every NMOS source below

* amplifier bias and cascode gate
xbn vbp ibias vss vss sg13_lv_nmos w=7.5u ng=1 l=1u ; one finger, 20 uA into vbp
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u ng=2 l=1u ; low Vsg so the PMOS tails keep headroom
xcp vcas vbp vdd vdd sg13_lv_pmos w=10u ng=2 l=1u ; 20 uA into the cascode diode
xcd vcas vcas vss vss sg13_lv_nmos w=1.3u ng=1 l=0.5u ; leaves about 0.15 V on the source devices
xcasc vcas vss cap_cmim w=36.5u l=36.5u ; 2 pF, holds vcas against the down cascodes' drain coupling

* down source and offset sink
xdns nds ibias vss vss sg13_lv_nmos w=300u ng=40 l=1u ; 8 x reference, wide for low Vdsat

* The offset sink works at out's trough, down to about 0.15 V at fast, so it
* has its own low-density mirror and a low cascode gate.
xofr ofg vbp vdd vdd sg13_lv_pmos w=32u ng=8 l=1u ; 80 uA, 10% of Icp
xofd ofg ofg vss vss sg13_lv_nmos w=240u ng=16 l=2u ; weak inversion, Vdsat near 0.08 V
xofs nos ofg vss vss sg13_lv_nmos w=240u ng=16 l=2u ; 1:1 with xofd
xofc out vcl nos vss sg13_lv_nmos w=120u ng=8 l=1u ; long for output resistance at 80 uA
xcls vcl vbp vdd vdd sg13_lv_pmos w=5u ng=1 l=1u ; half of xcp, 10 uA
xcld vcl vcl cl vss sg13_lv_nmos w=15u ng=1 l=1u ; one eighth of xofc
xclr cl vss vss rppd w=1u l=50u ; about 13 kOhm, puts nos near 0.13 V

* up source, gate set by the replica loop
xups psw vgp vdd vdd sg13_lv_pmos w=480u ng=96 l=0.5u ; 8 x replica, about 40 mV across it

* Steering switches, each followed by its own cascode with a fixed gate. The
* cascodes hold the switch nodes still while out moves, so no charge is shared
* with out during a pulse and the dump node need not follow out.
xsuo pco upb psw vdd sg13_lv_pmos w=64u ng=16 l=0.13u ; 45 mV drop at 0.8 mA, slow
xsud pcd up psw vdd sg13_lv_pmos w=64u ng=16 l=0.13u ; matches the output switch
xcuo out vcp pco vdd sg13_lv_pmos w=480u ng=96 l=0.5u ; wide for low Vdsat under out's peaks
xcud dump vcp pcd vdd sg13_lv_pmos w=480u ng=96 l=0.5u ; matches xcuo
xsdo nco dn nds vss sg13_lv_nmos w=40u ng=16 l=0.13u ; 30 mV drop at 0.8 mA, slow
xsdd ncd dnb nds vss sg13_lv_nmos w=40u ng=16 l=0.13u ; matches the output switch
xcdo out vcas nco vss sg13_lv_nmos w=300u ng=40 l=0.5u ; 8 x xrefc, so nds sits at the reference's drain
xcdd dump vcas ncd vss sg13_lv_nmos w=300u ng=40 l=0.5u ; matches xcdo

cw_psw psw vss 10f ; switch sources, about 40 um
cw_nds nds vss 10f ; switch sources, about 40 um
cw_pco pco vss 5f ; switch to cascode, abutted
cw_pcd pcd vss 5f ; switch to cascode, abutted
cw_nco nco vss 5f ; switch to cascode, abutted
cw_ncd ncd vss 5f ; switch to cascode, abutted
cw_dump dump vss 15f ; to the buffer, about 60 um
cw_vgp vgp vss 15f ; main and replica gates, about 60 um
cw_vcas vcas vss 15f ; reference, replica and down cascodes, about 60 um
cw_vcl vcl vss 5f ; offset cascode, local
cw_ofg ofg vss 5f ; offset mirror, local
cw_vcp vcp vss 15f ; up cascodes, replica and generator, about 60 um

* Up cascode gate: one eighth of a cascode on 100 uA below a drop that stands
* for the up source and its switch, so pco sits about 70 mV under vdd.
xgpr vdd gp vss rppd w=1u l=2.7u ; about 0.7 kOhm, 70 mV at 100 uA
xgpd vcp vcp gp vdd sg13_lv_pmos w=60u ng=12 l=0.5u ; one eighth of xcuo
xgps vcp ibias vss vss sg13_lv_nmos w=37.5u ng=5 l=1u ; 100 uA, one reference
xgpc vdd vcp cap_cmim w=36.5u l=36.5u ; 2 pF, holds vcp against drain coupling

* replica branch, one eighth of the main path, switches held on
xrps rp vgp vdd vdd sg13_lv_pmos w=60u ng=12 l=0.5u ; one eighth of the up source
xrpw rpc vss rp vdd sg13_lv_pmos w=8u ng=2 l=0.13u ; one eighth of the up switch
xrpc rep vcp rpc vdd sg13_lv_pmos w=60u ng=12 l=0.5u ; one eighth of the up cascode
xrnc rep vcas rnc vss sg13_lv_nmos w=37.5u ng=5 l=0.5u ; one eighth of the down cascode
xrnw rnc vdd rn vss sg13_lv_nmos w=5u ng=2 l=0.13u ; one eighth of the down switch
xrns rn ibias vss vss sg13_lv_nmos w=37.5u ng=5 l=1u ; one eighth of the down source
xcc rep vgp cap_cmim w=44.7u l=44.7u ; 3 pF Miller, 58 deg margin or more
xcg vdd vgp cap_cmim w=36.5u l=36.5u ; 2 pF, holds vgp against switching kicks
cw_rep rep vss 3f ; short, inside the replica

* The replica amplifier sees out through a low-pass. Out swings by 0.2 to 0.3 V
* within each reference cycle, and on the raw node the amplifier followed that
* ripple and moved vgp while the up current was on, which turned the modulator
* pattern into charge errors. The replica only has to follow vtune. The low-pass
* hangs on the loop filter's pump node, so it is high-ohmic: across the loop
* bandwidth it must load that node far less than C2 does.
xrf out outf vss rhigh w=0.5u l=460u ; about 1.5 MOhm
xcf outf vss cap_cmim w=7.3u l=7.3u ; 80 fF, with the amplifier's inputs a corner near 1 MHz
cw_outf outf vss 3f ; local

* replica amplifier, complementary inputs (in+ rep, in- outf, output vgp)
xa_nt atn ibias vss vss sg13_lv_nmos w=3.75u ng=1 l=1u ; half finger, 10 uA tail
xa_n1 ad1 rep atn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; pair works from about 0.45 V up
xa_n2 ad2 outf atn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; matches xa_n1
xa_pd1 ad1 ad1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; low Vsg keeps the pair out of triode at 0.95 V
xa_pd2 ad2 ad2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; matches xa_pd1
xa_po1 vgp ad1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; 1:1 mirror to the output
xa_px ax ad2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; 1:1 mirror, folded to NMOS
xa_nx ax ax vss vss sg13_lv_nmos w=1u ng=1 l=1u ; small diode, 5 uA
xa_no1 vgp ax vss vss sg13_lv_nmos w=1u ng=1 l=1u ; 1:1 mirror to the output
xa_pt atp vbp vdd vdd sg13_lv_pmos w=5u ng=1 l=1u ; half of xbp, 10 uA tail
xa_p1 ae1 rep atp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; pair works up to about 0.6 V
xa_p2 ae2 outf atp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; matches xa_p1
xa_nd1 ae1 ae1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; small diode, 5 uA
xa_nd2 ae2 ae2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; matches xa_nd1
xa_no2 vgp ae1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; 1:1 mirror to the output
xa_ny ay ae2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; 1:1 mirror, folded to PMOS
xa_py ay ay vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_pd1
xa_po2 vgp ay vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; 1:1 mirror to the output

* Dump level at half the supply. The cascodes keep the switch nodes off dump,
* so dump only has to stay where both dump cascodes are saturated.
xdm1 vdd dref vss rhigh w=0.5u l=50u ; 160 kOhm, 3.7 uA
xdm2 dref vss vss rhigh w=0.5u l=50u ; as xdm1
xdmc dref vss cap_cmim w=25.8u l=25.8u ; 1 pF, quiet reference

* dump buffer, same amplifier (in+ dump, in- dref) and a PMOS output stage
xb_nt btn ibias vss vss sg13_lv_nmos w=3.75u ng=1 l=1u ; as xa_nt
xb_n1 bd1 dump btn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; as xa_n1
xb_n2 bd2 dref btn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; as xa_n2
xb_pd1 bd1 bd1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_pd1
xb_pd2 bd2 bd2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_pd2
xb_po1 bo bd1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_po1
xb_px bx bd2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_px
xb_nx bx bx vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nx
xb_no1 bo bx vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_no1
xb_pt btp vbp vdd vdd sg13_lv_pmos w=5u ng=1 l=1u ; as xa_pt
xb_p1 be1 dump btp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; as xa_p1
xb_p2 be2 dref btp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; as xa_p2
xb_nd1 be1 be1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nd1
xb_nd2 be2 be2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nd2
xb_no2 bo be1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_no2
xb_ny by be2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_ny
xb_py by by vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_py
xb_po2 bo by vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_po2
xb_drv dump bo vdd vdd sg13_lv_pmos w=60u ng=12 l=0.5u ; sources the down current that a lone up pulse leaves on dump
xb_snk dump ibias vss vss sg13_lv_nmos w=60u ng=8 l=1u ; 160 uA class-A sink
xbc dump bo cap_cmim w=36.5u l=36.5u ; 2 pF Miller, 56 deg margin or more
xdc dump vss cap_cmim w=63.2u l=63.2u ; 6 pF, keeps the dip from a 1.3 ns lone up pulse near 0.17 V
.ends charge_pump
