v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The OTA in unity-gain differential feedback: E sources feed half the difference of YP and YN to the inputs around their own common mode CMI, set apart from the outputs' VCM. Tian's probe (Vpp, Vpn, Ipp, Ipn) breaks both feedback paths, balanced. The trim pins hold code 8; the control block sweeps all 16 codes by altering their sources, and blocks/rfca_ota/calibrate.tcl picks the code. IBIAS draws the reference current of 10 uA.} -700 -520 0 0 0.3 0.3 {}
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
C {vsource.sym} -700 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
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
C {isource.sym} 500 -200 0 0 {name=Ipp value="DC 0 AC 0"}
C {lab_pin.sym} 500 -230 0 0 {name=p37 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -170 0 0 {name=p38 sig_type=std_logic lab=OUTP}
C {isource.sym} 600 -200 0 0 {name=Ipn value="DC 0 AC 0 180"}
C {lab_pin.sym} 600 -230 0 0 {name=p39 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 -170 0 0 {name=p40 sig_type=std_logic lab=OUTN}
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
C {vsource.sym} 0 250 0 0 {name=Vcmi value=0 savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=p49 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 0 280 0 0 {name=p50 sig_type=std_logic lab=0}
C {code_shown.sym} -700 450 0 0 {name=control only_toplevel=false value="
* The operating point at tt, code 7, is the start of every operating point. CMS, where the CMFB
* resistors meet, has no other DC path, and far from the solution the xhigh_po model's voltage
* coefficient turns its resistance negative (past about 660 V). Gmin or source stepping can run
* CMS away, to an overflow error (about 2e171 V across xrn at ss, 27 C, low resistors, code 3)
* or to a false point that ngspice accepts by its relative tolerance (CMS at -6.6e14 V at tt).
.nodeset v(outp)=0.91 v(outn)=0.91 v(xdut.a)=0.69 v(xdut.aa)=0.69 v(xdut.cmc)=0.69
+ v(xdut.cmr)=1.49 v(xdut.cms)=1.16 v(xdut.cn)=1.49 v(xdut.cp)=1.49 v(xdut.ec)=0.31
+ v(xdut.nb)=0.77 v(xdut.sn)=1.16 v(xdut.sp)=1.16 v(xdut.sr)=1.14 v(xdut.t)=1.34
+ v(xdut.vcn)=1.20 v(xdut.vcp)=0.35 v(xdut.x)=0.41 v(xdut.y)=0.41
* Where Newton's method from the node set fails, the supplies are ramped (source stepping) rather
* than gmin stepped: on the extracted layout at ff_m40, code 12, gmin stepping ended on a false
* point with CMS at 468 V and the outputs at 1.66 V, which ngspice accepted.
.option gminsteps=0
.control
set num_threads=1
let vtop = @vdd[dc]
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* EVERY CODE AT BOTH ENDS OF THE INPUT COMMON-MODE RANGE
* The trim pins are altered in place rather than through alterparam and reset, which would
* read the model library again for every code; the mismatch sample stays as parsed.
foreach code $codes
  let c = $code
  let bit0 = vtop*(c - 2*floor(c/2))
  let bit1 = vtop*(floor(c/2) - 2*floor(c/4))
  let bit2 = vtop*(floor(c/4) - 2*floor(c/8))
  let bit3 = vtop*floor(c/8)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  foreach vicm 0 0.35
    alter vcmi dc = $vicm
    alter @vpp[acmag] = 1
    alter @vpn[acmag] = 1
    alter @ipp[acmag] = 0
    alter @ipn[acmag] = 0
    op
    let cms_v = v(xdut.cms)
    if abs(cms_v - vtop/2) > vtop
      echo error: false operating point at code $code, CMS at $&cms_v V
    end
    let idd = -1e6*i(vdd) - 10
    let margin = vector(10)
    let margin[0] = abs(@m.xdut.%M11%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%M11%.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[1] = abs(@m.xdut.%MTRIM3%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%MTRIM3%.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[2] = abs(@m.xdut.%M4%.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.%M4%.msky130_fd_pr__nfet_01v8[vdsat])
    let margin[3] = abs(@m.xdut.%M3%.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.%M3%.msky130_fd_pr__nfet_01v8[vdsat])
    let margin[4] = abs(@m.xdut.%M5%.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.%M5%.msky130_fd_pr__nfet_01v8[vdsat])
    let margin[5] = abs(@m.xdut.%M6%.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.%M6%.msky130_fd_pr__nfet_01v8[vdsat])
    let margin[6] = abs(@m.xdut.%M7%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%M7%.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[7] = abs(@m.xdut.%M8%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%M8%.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[8] = abs(@m.xdut.%M9%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%M9%.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[9] = abs(@m.xdut.%M10%.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.%M10%.msky130_fd_pr__pfet_01v8[vdsat])
    let end_margin_mv = 1000*vecmin(margin)
    let end_vout_cm = (v(outp) + v(outn))/2
    set end_idd = $&idd
    set end_margin = $&end_margin_mv
    set end_cm = $&end_vout_cm

* Tian's probe, balanced in both feedback paths: voltage injection, then current injection.
    ac dec 40 1 1g
    let tv = -(v(outp) - v(outn))/(v(yp) - v(yn))
    set voltage_run = $curplot
    alter @vpp[acmag] = 0
    alter @vpn[acmag] = 0
    alter @ipp[acmag] = 1
    alter @ipn[acmag] = 1
    ac dec 40 1 1g
    let iy = -(i(vpp) - i(vpn))/2
    let ix = 1 - iy
    let t = (\{$voltage_run\}.tv*ix - iy)/(\{$voltage_run\}.tv*iy + ix + 2*iy)
    let tm = mag(t)
    let tph = 180/pi*cph(t)
    meas ac t_dc find tm at=10
    meas ac f_unity when tm=1 fall=1
    meas ac ph_unity find tph when tm=1 fall=1
    let end_gain_db = 20*log10(t_dc)
    let end_gbw_mhz = f_unity/1e6
    let end_pm_deg = 180 + ph_unity
    echo point code $code vicm $vicm gain_db $&end_gain_db gbw_mhz $&end_gbw_mhz pm_deg $&end_pm_deg idd_ua $end_idd margin_mv $end_margin vout_cm_v $end_cm
    destroy all
  end
end
.endc
"}
