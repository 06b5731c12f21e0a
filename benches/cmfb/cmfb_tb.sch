v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The OTA with the CMFB's output CMC split from the gates of M9 and M10 (CMG) by benches/cmfb/cmfb.tcl, in unity-gain differential feedback as in the loop bench. The trim pins hold code 8; cmfb.tcl sets them to the code that the calibration finds at the corner. Tian's probe (Vpc, Ipc) breaks the common-mode loop between CMC and CMG.} -700 -520 0 0 0.3 0.3 {}
C {rfca_ota_cm.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 120 60 0 1 {name=p1 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 120 80 0 1 {name=p2 sig_type=std_logic lab=CMG}
C {lab_pin.sym} -120 -80 0 0 {name=p3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -60 0 0 {name=p4 sig_type=std_logic lab=INN}
C {lab_pin.sym} -120 -40 0 0 {name=p5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -120 -20 0 0 {name=p6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 0 0 0 {name=p7 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -120 20 0 0 {name=p8 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -120 40 0 0 {name=p9 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -120 60 0 0 {name=p10 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 120 -20 0 1 {name=p11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 20 0 1 {name=p12 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 -120 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {vsource.sym} -700 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 -330 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -270 0 0 {name=p16 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 -270 0 0 {name=p18 sig_type=std_logic lab=0}
C {vsource.sym} -500 -300 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -500 -330 0 0 {name=p19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -500 -270 0 0 {name=p20 sig_type=std_logic lab=0}
C {vsource.sym} -400 -300 0 0 {name=Vt0 value=0 savecurrent=false}
C {lab_pin.sym} -400 -330 0 0 {name=p21 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -400 -270 0 0 {name=p22 sig_type=std_logic lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vt1 value=0 savecurrent=false}
C {lab_pin.sym} -300 -330 0 0 {name=p23 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -300 -270 0 0 {name=p24 sig_type=std_logic lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vt2 value=0 savecurrent=false}
C {lab_pin.sym} -200 -330 0 0 {name=p25 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -200 -270 0 0 {name=p26 sig_type=std_logic lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vt3 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 -330 0 0 {name=p27 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} -100 -270 0 0 {name=p28 sig_type=std_logic lab=0}
C {isource.sym} 0 -300 0 0 {name=Ib value=10u}
C {lab_pin.sym} 0 -330 0 0 {name=p29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 -270 0 0 {name=p30 sig_type=std_logic lab=0}
C {capa.sym} 300 150 0 0 {name=Clp m=1 value=2p}
C {lab_pin.sym} 300 120 0 0 {name=p31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 180 0 0 {name=p32 sig_type=std_logic lab=0}
C {capa.sym} 400 150 0 0 {name=Cln m=1 value=2p}
C {lab_pin.sym} 400 120 0 0 {name=p33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 180 0 0 {name=p34 sig_type=std_logic lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vpc value="DC 0 AC 1" savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=p35 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 300 -170 0 0 {name=p36 sig_type=std_logic lab=CMC}
C {isource.sym} 400 -200 0 0 {name=Ipc value="DC 0 AC 0"}
C {lab_pin.sym} 400 -230 0 0 {name=p37 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 -170 0 0 {name=p38 sig_type=std_logic lab=CMC}
C {vcvs.sym} -300 250 0 0 {name=Ep value=0.5}
C {lab_pin.sym} -300 220 0 0 {name=p39 sig_type=std_logic lab=INN}
C {lab_pin.sym} -300 280 0 0 {name=p40 sig_type=std_logic lab=CMI}
C {lab_pin.sym} -340 230 0 0 {name=p41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -340 270 0 0 {name=p42 sig_type=std_logic lab=OUTN}
C {vcvs.sym} -150 250 0 0 {name=En value=0.5}
C {lab_pin.sym} -150 220 0 0 {name=p43 sig_type=std_logic lab=INP}
C {lab_pin.sym} -150 280 0 0 {name=p44 sig_type=std_logic lab=CMI}
C {lab_pin.sym} -190 230 0 0 {name=p45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -190 270 0 0 {name=p46 sig_type=std_logic lab=OUTP}
C {vsource.sym} 0 250 0 0 {name=Vcmi value=0 savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=p47 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 0 280 0 0 {name=p48 sig_type=std_logic lab=0}
C {code_shown.sym} -700 450 0 0 {name=control only_toplevel=false value="
* Operating points start from the one at tt, code 7, as in the loop bench.
.nodeset v(outp)=0.91 v(outn)=0.91 v(xdut.a)=0.69 v(xdut.aa)=0.69 v(cmc)=0.69 v(xdut.cmr)=1.49
+ v(xdut.cms)=1.16 v(xdut.cn)=1.49 v(xdut.cp)=1.49 v(xdut.ec)=0.31 v(xdut.nb)=0.77
+ v(xdut.sn)=1.16 v(xdut.sp)=1.16 v(xdut.sr)=1.14 v(xdut.t)=1.34 v(xdut.vcn)=1.20
+ v(xdut.vcp)=0.35 v(xdut.x)=0.41 v(xdut.y)=0.41 v(cmg)=0.69
.control
set num_threads=1

* WORST OF BOTH ENDS OF THE INPUT COMMON-MODE RANGE
set dc_gain_db = 1e9
set ugf_mhz = 1e9
set pm_deg = 1e9
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  alter @vpc[acmag] = 1
  alter @ipc[acmag] = 0
  op

* Tian's probe between the CMFB's output CMC and the gates of M9 and M10 on CMG.
  ac dec 40 1 1g
  let tv = -v(cmc)/v(cmg)
  set voltage_run = $curplot
  alter @vpc[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 40 1 1g
  let iy = -i(vpc)
  let ix = 1 - iy
  let t = (\{$voltage_run\}.tv*ix - iy)/(\{$voltage_run\}.tv*iy + ix + 2*iy)
  let tm = mag(t)
  let tph = 180/pi*cph(t)
  meas ac t_dc find tm at=10
  meas ac f_unity when tm=1 fall=1
  meas ac ph_unity find tph when tm=1 fall=1
  let end_gain_db = 20*log10(t_dc)
  let end_ugf_mhz = f_unity/1e6
  let end_pm_deg = 180 + ph_unity
  echo input common mode $vicm V
  print end_gain_db end_ugf_mhz end_pm_deg
  if end_gain_db < $dc_gain_db
    set dc_gain_db = $&end_gain_db
  end
  if end_ugf_mhz < $ugf_mhz
    set ugf_mhz = $&end_ugf_mhz
  end
  if end_pm_deg < $pm_deg
    set pm_deg = $&end_pm_deg
  end
end

echo dc_gain_db = $dc_gain_db
echo ugf_mhz = $ugf_mhz
echo pm_deg = $pm_deg
.endc
"}
