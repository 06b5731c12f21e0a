magic
tech sky130A
magscale 1 2
timestamp 1798173997
<< checkpaint >>
rect -1332 -1332 2332 2332
<< psubdiff >>
rect -72 1053 1072 1072
rect -72 1019 34 1053
rect 966 1019 1072 1053
rect -72 1000 1072 1019
rect -72 966 0 1000
rect -72 34 -53 966
rect -19 34 0 966
rect -72 0 0 34
rect 1000 966 1072 1000
rect 1000 34 1019 966
rect 1053 34 1072 966
rect 1000 0 1072 34
rect -72 -19 1072 0
rect -72 -53 34 -19
rect 966 -53 1072 -19
rect -72 -72 1072 -53
<< psubdiffcont >>
rect 34 1019 966 1053
rect -53 34 -19 966
rect 1019 34 1053 966
rect 34 -53 966 -19
<< locali >>
rect -72 1053 1072 1072
rect -72 1019 34 1053
rect 966 1019 1072 1053
rect -72 1000 1072 1019
rect -72 966 0 1000
rect -72 34 -53 966
rect -19 34 0 966
rect -72 0 0 34
rect 1000 966 1072 1000
rect 1000 34 1019 966
rect 1053 34 1072 966
rect 1000 0 1072 34
rect -72 -19 1072 0
rect -72 -53 34 -19
rect 966 -53 1072 -19
rect -72 -72 1072 -53
<< viali >>
rect 34 1019 966 1053
rect -53 34 -19 966
rect 1019 34 1053 966
rect 34 -53 966 -19
<< metal1 >>
rect -72 1053 1072 1072
rect -72 1019 34 1053
rect 966 1019 1072 1053
rect -72 1000 1072 1019
rect -72 966 0 1000
rect -72 34 -53 966
rect -19 34 0 966
rect -72 0 0 34
rect 1000 966 1072 1000
rect 1000 34 1019 966
rect 1053 34 1072 966
rect 1000 0 1072 34
rect -72 -19 1072 0
rect -72 -53 34 -19
rect 966 -53 1072 -19
rect -72 -72 1072 -53
<< labels >>
rlabel metal1 -72 -72 1072 0 0 B
port 1 nsew
<< properties >>
string FIXED_BBOX -72 -72 1072 1072
string generated_by tests/cases/make_check_cases.tcl
<< end >>
