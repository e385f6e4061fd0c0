* Current-steering charge pump with replica matching and a sinking offset
.subckt charge_pump up upb dn dnb out ibias vdd vss

* reference, 20 uA per 7.5 um finger
xrefc ibias vcas nref vss sg13_lv_nmos w=37.5u ng=5 l=0.5u ; cascoded diode, takes the 100 uA from bias_gen
xref nref ibias vss vss sg13_lv_nmos w=37.5u ng=5 l=1u ; unit finger of every NMOS source below

* amplifier bias and cascode gate
xbn vbp ibias vss vss sg13_lv_nmos w=7.5u ng=1 l=1u ; one finger, 20 uA into vbp
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u ng=2 l=1u ; low Vsg so the PMOS tails keep headroom
xcp vcas vbp vdd vdd sg13_lv_pmos w=10u ng=2 l=1u ; 20 uA into the cascode diode
xcd vcas vcas vss vss sg13_lv_nmos w=1.3u ng=1 l=0.5u ; leaves about 0.15 V on the source devices

* down source and offset sink
xdns nds ibias vss vss sg13_lv_nmos w=300u ng=40 l=1u ; 8 x reference, wide for low Vdsat at 0.25 V
xdnc nsw vcas nds vss sg13_lv_nmos w=300u ng=40 l=0.5u ; cascode, holds the current to 5% at 0.25 V slow
xofs nos ibias vss vss sg13_lv_nmos w=30u ng=4 l=1u ; 0.8 x reference, 10% of Icp
xofc out vcas nos vss sg13_lv_nmos w=30u ng=4 l=0.5u ; cascode as the down source

* up source, gate set by the replica loop
xups psw vgp vdd vdd sg13_lv_pmos w=240u ng=48 l=0.5u ; 8 x replica, still gives 0.8 mA with 0.15 V across it

* steering switches
xsuo out upb psw vdd sg13_lv_pmos w=64u ng=16 l=0.13u ; 45 mV drop at 0.8 mA, slow
xsud dump up psw vdd sg13_lv_pmos w=64u ng=16 l=0.13u ; matches the output switch
xsdo out dn nsw vss sg13_lv_nmos w=40u ng=16 l=0.13u ; 30 mV drop at 0.8 mA, slow
xsdd dump dnb nsw vss sg13_lv_nmos w=40u ng=16 l=0.13u ; matches the output switch

cw_psw psw vss 10f ; switch sources, about 40 um
cw_nsw nsw vss 10f ; switch sources, about 40 um
cw_dump dump vss 15f ; to the buffer, about 60 um
cw_vgp vgp vss 15f ; main and replica gates, about 60 um
cw_vcas vcas vss 10f ; four cascodes, about 40 um

* replica branch, one eighth of the main path, switches held on
xrps rp vgp vdd vdd sg13_lv_pmos w=30u ng=6 l=0.5u ; one eighth of the up source
xrpw rep vss rp vdd sg13_lv_pmos w=8u ng=2 l=0.13u ; one eighth of the up switch
xrnw rep vdd rn vss sg13_lv_nmos w=5u ng=2 l=0.13u ; one eighth of the down switch
xrnc rn vcas rns vss sg13_lv_nmos w=37.5u ng=5 l=0.5u ; one eighth of the down cascode
xrns rns ibias vss vss sg13_lv_nmos w=37.5u ng=5 l=1u ; one eighth of the down source
xcc rep vgp cap_cmim w=44.7u l=44.7u ; 3 pF Miller, 58 deg margin or more
xcg vdd vgp cap_cmim w=36.5u l=36.5u ; 2 pF, holds vgp against switching kicks
cw_rep rep vss 3f ; short, inside the replica

* The replica amplifier sees out through a low-pass. Out swings by 0.2 to 0.3 V
* within each reference cycle, and on the raw node the amplifier followed that
* ripple and moved vgp while the up current was on, which turned the modulator
* pattern into charge errors. The replica only has to follow vtune.
xrf out outf vss rhigh w=0.5u l=50u ; about 150 kOhm
xcf outf vss cap_cmim w=25.8u l=25.8u ; 1 pF, corner near 1 MHz, below the loop bandwidth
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

* dump buffer, same amplifier (in+ dump, in- out) and a PMOS output stage
xb_nt btn ibias vss vss sg13_lv_nmos w=3.75u ng=1 l=1u ; as xa_nt
xb_n1 bd1 dump btn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; as xa_n1
xb_n2 bd2 out btn vss sg13_lv_nmos w=4u ng=1 l=0.5u ; as xa_n2
xb_pd1 bd1 bd1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_pd1
xb_pd2 bd2 bd2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_pd2
xb_po1 bo bd1 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_po1
xb_px bx bd2 vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_px
xb_nx bx bx vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nx
xb_no1 bo bx vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_no1
xb_pt btp vbp vdd vdd sg13_lv_pmos w=5u ng=1 l=1u ; as xa_pt
xb_p1 be1 dump btp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; as xa_p1
xb_p2 be2 out btp vdd sg13_lv_pmos w=8u ng=2 l=0.5u ; as xa_p2
xb_nd1 be1 be1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nd1
xb_nd2 be2 be2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_nd2
xb_no2 bo be1 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_no2
xb_ny by be2 vss vss sg13_lv_nmos w=1u ng=1 l=1u ; as xa_ny
xb_py by by vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_py
xb_po2 bo by vdd vdd sg13_lv_pmos w=10u ng=2 l=0.5u ; as xa_po2
xb_drv dump bo vdd vdd sg13_lv_pmos w=20u ng=4 l=0.5u ; sources the 80 uA that the offset leaves on dump
xb_snk dump ibias vss vss sg13_lv_nmos w=60u ng=8 l=1u ; 160 uA class-A sink
xbc dump bo cap_cmim w=36.5u l=36.5u ; 2 pF Miller, 56 deg margin or more
xdc dump vss cap_cmim w=51.6u l=51.6u ; 4 pF, keeps the dip from an up pulse near 0.14 V
.ends charge_pump
