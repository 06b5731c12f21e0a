v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vos_mv is the source in series with GA that models the mismatch, -(V(GA) - V(GB)) where I(DA) = I(DB).} -420 -380 0 0 0.3 0.3 {}
C {nmos_cc.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 60 -20 0 1 {name=p1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 60 20 0 1 {name=p2 sig_type=std_logic lab=DB}
C {lab_pin.sym} -60 -20 0 0 {name=p3 sig_type=std_logic lab=GA}
C {lab_pin.sym} -60 20 0 0 {name=p4 sig_type=std_logic lab=GB}
C {lab_pin.sym} 0 -60 0 0 {name=p5 sig_type=std_logic lab=S}
C {lab_pin.sym} 0 60 0 0 {name=p6 sig_type=std_logic lab=B}
C {vsource.sym} 240 -100 0 0 {name=Vda value="DC \{vdd-0.6\} AC 1" savecurrent=false}
C {lab_pin.sym} 240 -130 0 0 {name=p7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 240 -70 0 0 {name=p8 sig_type=std_logic lab=0}
C {vsource.sym} 340 -100 0 0 {name=Vdb value="DC \{vdd-0.6\} AC 0" savecurrent=false}
C {lab_pin.sym} 340 -130 0 0 {name=p9 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 -70 0 0 {name=p10 sig_type=std_logic lab=0}
C {vsource.sym} -340 -100 0 0 {name=Vid value=0 savecurrent=false}
C {lab_pin.sym} -340 -130 0 0 {name=p11 sig_type=std_logic lab=GA}
C {lab_pin.sym} -340 -70 0 0 {name=p12 sig_type=std_logic lab=GB}
C {vsource.sym} -240 -100 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -240 -130 0 0 {name=p13 sig_type=std_logic lab=GB}
C {lab_pin.sym} -240 -70 0 0 {name=p14 sig_type=std_logic lab=0}
C {isource.sym} 140 -200 0 0 {name=Itail value=20u}
C {lab_pin.sym} 140 -230 0 0 {name=p15 sig_type=std_logic lab=S}
C {lab_pin.sym} 140 -170 0 0 {name=p16 sig_type=std_logic lab=0}
C {vsource.sym} 140 160 0 0 {name=Vb value=0 savecurrent=false}
C {lab_pin.sym} 140 130 0 0 {name=p17 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 190 0 0 {name=p18 sig_type=std_logic lab=0}
C {code_shown.sym} -420 120 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1

* OFFSET
dc vid -50m 50m 0.1m
meas dc vid_null_v when i(vda)=i(vdb)
let vos_mv = -1000*vid_null_v
print vos_mv

* DRAIN CAPACITANCE AT BALANCE
alter vid dc = vid_null_v
ac lin 1 1meg 1meg
set first = $curplot
let cda_ff = -1e15*imag(i(vda))/(2*pi*real(frequency))
alter vda acmag=0
alter vdb acmag=1
ac lin 1 1meg 1meg
let cdb_ff = -1e15*imag(i(vdb))/(2*pi*real(frequency))
let cda_ff = \{$first\}.cda_ff
let cd_mismatch_pct = 200*abs(cda_ff - cdb_ff)/(cda_ff + cdb_ff)
print cda_ff cdb_ff cd_mismatch_pct
.endc
"}
