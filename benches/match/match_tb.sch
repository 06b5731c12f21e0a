v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The OTA in unity-gain differential feedback, as in the loop bench. The operating point gives the input offset, INP - INN. AC runs at 10 Hz inject in turn into the probe (Vpp, Vpn), the input common mode (Vcmi) and the supply (Vdd), and the differential output of each, against the loop gain, gives CMRR and PSRR. The trim pins hold code 8; benches/match/match.tcl sets the code that the calibration picks for the sample.} -700 -520 0 0 0.3 0.3 {}
C {rfca_ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -80 0 0 {name=p1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -60 0 0 {name=p2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -120 -40 0 0 {name=p3 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -120 -20 0 0 {name=p4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 0 0 0 {name=p5 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -120 20 0 0 {name=p6 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -120 40 0 0 {name=p7 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -120 60 0 0 {name=p8 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 120 -20 0 1 {name=p9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 20 0 1 {name=p10 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 -120 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {vsource.sym} -700 -300 0 0 {name=Vdd value="DC \{vdd\} AC 0" savecurrent=false}
C {lab_pin.sym} -700 -330 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -270 0 0 {name=p14 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 -270 0 0 {name=p16 sig_type=std_logic lab=0}
C {vsource.sym} -500 -300 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -500 -330 0 0 {name=p17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -500 -270 0 0 {name=p18 sig_type=std_logic lab=0}
C {vsource.sym} -400 -300 0 0 {name=Vt0 value=0 savecurrent=false}
C {lab_pin.sym} -400 -330 0 0 {name=p19 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -400 -270 0 0 {name=p20 sig_type=std_logic lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vt1 value=0 savecurrent=false}
C {lab_pin.sym} -300 -330 0 0 {name=p21 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -300 -270 0 0 {name=p22 sig_type=std_logic lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vt2 value=0 savecurrent=false}
C {lab_pin.sym} -200 -330 0 0 {name=p23 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -200 -270 0 0 {name=p24 sig_type=std_logic lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vt3 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 -330 0 0 {name=p25 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} -100 -270 0 0 {name=p26 sig_type=std_logic lab=0}
C {isource.sym} 0 -300 0 0 {name=Ib value=10u}
C {lab_pin.sym} 0 -330 0 0 {name=p27 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 -270 0 0 {name=p28 sig_type=std_logic lab=0}
C {capa.sym} 300 150 0 0 {name=Clp m=1 value=2p}
C {lab_pin.sym} 300 120 0 0 {name=p29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 180 0 0 {name=p30 sig_type=std_logic lab=0}
C {capa.sym} 400 150 0 0 {name=Cln m=1 value=2p}
C {lab_pin.sym} 400 120 0 0 {name=p31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 180 0 0 {name=p32 sig_type=std_logic lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vpp value="DC 0 AC 1" savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=p33 sig_type=std_logic lab=YP}
C {lab_pin.sym} 300 -170 0 0 {name=p34 sig_type=std_logic lab=OUTP}
C {vsource.sym} 400 -200 0 0 {name=Vpn value="DC 0 AC 1 180" savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=p35 sig_type=std_logic lab=YN}
C {lab_pin.sym} 400 -170 0 0 {name=p36 sig_type=std_logic lab=OUTN}
C {vcvs.sym} -300 250 0 0 {name=Ep value=0.5}
C {lab_pin.sym} -300 220 0 0 {name=p41 sig_type=std_logic lab=INN}
C {lab_pin.sym} -300 280 0 0 {name=p42 sig_type=std_logic lab=CMI}
C {lab_pin.sym} -340 230 0 0 {name=p43 sig_type=std_logic lab=YP}
C {lab_pin.sym} -340 270 0 0 {name=p44 sig_type=std_logic lab=YN}
C {vcvs.sym} -150 250 0 0 {name=En value=0.5}
C {lab_pin.sym} -150 220 0 0 {name=p45 sig_type=std_logic lab=INP}
C {lab_pin.sym} -150 280 0 0 {name=p46 sig_type=std_logic lab=CMI}
C {lab_pin.sym} -190 230 0 0 {name=p47 sig_type=std_logic lab=YN}
C {lab_pin.sym} -190 270 0 0 {name=p48 sig_type=std_logic lab=YP}
C {vsource.sym} 0 250 0 0 {name=Vcmi value="DC 0 AC 0" savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=p49 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 0 280 0 0 {name=p50 sig_type=std_logic lab=0}
C {code_shown.sym} -700 450 0 0 {name=control only_toplevel=false value="
* The node set and supply ramping of the loop bench: CMS has no other DC path, and the xhigh_po
* model can run it away under gmin stepping.
.nodeset v(outp)=0.91 v(outn)=0.91 v(xdut.a)=0.69 v(xdut.aa)=0.69 v(xdut.cmc)=0.69
+ v(xdut.cmr)=1.49 v(xdut.cms)=1.16 v(xdut.cn)=1.49 v(xdut.cp)=1.49 v(xdut.ec)=0.31
+ v(xdut.nb)=0.77 v(xdut.sn)=1.16 v(xdut.sp)=1.16 v(xdut.sr)=1.14 v(xdut.t)=1.34
+ v(xdut.vcn)=1.20 v(xdut.vcp)=0.35 v(xdut.x)=0.41 v(xdut.y)=0.41
* The offset is read as a difference of two node voltages near the input common mode, and at the
* default reltol of 1e-3 its error reached 0.12 mV (1.6 %) at 0.35 V, so the tolerances are tightened.
.option gminsteps=0 reltol=1e-6 vntol=1e-9
.control
set num_threads=1
let vtop = @vdd[dc]

* BOTH ENDS OF THE INPUT COMMON-MODE RANGE
* With unity feedback the differential output that an injection reaches is its own gain divided
* by 1 + T, so each is scaled by |1 + T| / |T| to its open-loop gain relative to the differential
* gain T of the probe: the inverse of CMRR and of PSRR.
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  op
  let cms_v = v(xdut.cms)
  if abs(cms_v - vtop/2) > vtop
    echo error: false operating point at input end $vicm V, CMS at $&cms_v V
  end
  let vos = 1000*(v(inp) - v(inn))
  set vos_mv = $&vos

  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vcmi[acmag] = 0
  alter @vdd[acmag] = 0
  ac lin 1 10 10
  let t = -(v(outp) - v(outn))/(v(yp) - v(yn))
  let loop_db = db(t)
  let back_db = db(1 + t) - db(t)
  set gain_db = $&loop_db
  set back = $&back_db

  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @vcmi[acmag] = 1
  ac lin 1 10 10
  let cm_db = db(v(outp) - v(outn)) + $back
  set cm_rel = $&cm_db

  alter @vcmi[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 10 10
  let dd_db = db(v(outp) - v(outn)) + $back
  set vdd_rel = $&dd_db

  echo point vicm $vicm vos_mv $vos_mv gain_db $gain_db cm_rel_db $cm_rel vdd_rel_db $vdd_rel
  destroy all
end
.endc
"}
