* CML divide-by-2, master-slave, tail-less latches, input about 18 fF a side
.subckt div2_cml inp inn outp outn ibias vdd vss

* input coupling
* Bottom plates face the clock gates so that the tank sees only the top plates.
xccp inp ckp cap_cmim w=5.5u l=5.5u  ; 45 fF in series with 30 fF of gates keeps the tank load under 20 fF
xccn inn ckn cap_cmim w=5.5u l=5.5u  ; as xccp
xrbp ckp ibias vss rhigh w=0.5u l=8u  ; 26 kohm, corner 80 MHz with the coupling cap
xrbn ckn ibias vss rhigh w=0.5u l=8u  ; as xrbp
cw_ckp ckp vss 1.5f  ; bottom plate and 40 um to four gates
cw_ckn ckn vss 1.5f  ; as cw_ckp

* bias
xmdio ibias ibias vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1  ; 100 uA sets 0.65 mA in a master clock device at rest
xcdec ibias vss cap_cmim w=8u l=8u  ; 96 fF, filters the bias line

* master latch, tracks while ckp is high
xmct mst ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; clock device is the tail, master drives only the slave
xmch msh ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; as xmct
xmd1 mqb outn mst vss sg13_lv_nmos w=12u l=0.13u ng=4  ; data gain above 1 at the slow corner
xmd2 mq outp mst vss sg13_lv_nmos w=12u l=0.13u ng=4  ; as xmd1
xmx1 mqb mq msh vss sg13_lv_nmos w=20u l=0.13u ng=8  ; low overdrive, regenerates at the slow corner
xmx2 mq mqb msh vss sg13_lv_nmos w=20u l=0.13u ng=8  ; as xmx1
xmr1 vdd mq vss rppd w=2u l=3.2u  ; 450 ohm, 0.5 V swing
xmr2 vdd mqb vss rppd w=2u l=3.2u  ; as xmr1
cw_mq mq vss 2f  ; 30 um to the slave
cw_mqb mqb vss 2f  ; as cw_mq
cw_mst mst vss 0.5f  ; local
cw_msh msh vss 0.5f  ; local

* slave latch, tracks while ckn is high
xsct sst ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; a third more than the master for the external loads
xsch ssh ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; as xsct
xsd1 outn mq sst vss sg13_lv_nmos w=12u l=0.13u ng=4  ; as xmd1
xsd2 outp mqb sst vss sg13_lv_nmos w=12u l=0.13u ng=4  ; as xmd1
xsx1 outn outp ssh vss sg13_lv_nmos w=20u l=0.13u ng=8  ; as xmx1
xsx2 outp outn ssh vss sg13_lv_nmos w=20u l=0.13u ng=8  ; as xmx1
xsr1 vdd outp vss rppd w=2u l=2.8u  ; 400 ohm, faster into the buffer and MMD loads
xsr2 vdd outn vss rppd w=2u l=2.8u  ; as xsr1
cw_outp outp vss 3f  ; feedback to the master and the pins
cw_outn outn vss 3f  ; as cw_outp
cw_sst sst vss 0.5f  ; local
cw_ssh ssh vss 0.5f  ; local

.ends div2_cml
