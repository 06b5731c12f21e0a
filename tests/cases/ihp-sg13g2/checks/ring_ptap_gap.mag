magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798173998
<< checkpaint >>
rect -2082 -2082 3082 3082
<< psubdiff >>
rect -82 1057 1082 1082
rect -82 1025 32 1057
rect 968 1025 1082 1057
rect -82 1000 1082 1025
rect -82 968 0 1000
rect -82 32 -57 500
rect -82 501 -57 968
rect -25 32 0 500
rect -25 501 0 968
rect -82 0 0 32
rect 1000 968 1082 1000
rect 1000 32 1025 968
rect 1057 32 1082 968
rect 1000 0 1082 32
rect -82 -25 1082 0
rect -82 -57 32 -25
rect 968 -57 1082 -25
rect -82 -82 1082 -57
<< psubdiffcont >>
rect 32 1025 968 1057
rect -57 32 -25 500
rect -57 501 -25 968
rect 1025 32 1057 968
rect 32 -57 968 -25
<< metal1 >>
rect -82 1061 1082 1082
rect -82 1021 32 1061
rect 968 1021 1082 1061
rect -82 1000 1082 1021
rect -82 968 0 1000
rect -82 32 -61 968
rect -21 32 0 968
rect -82 0 0 32
rect 1000 968 1082 1000
rect 1000 32 1021 968
rect 1061 32 1082 968
rect 1000 0 1082 32
rect -82 -21 1082 0
rect -82 -61 32 -21
rect 968 -61 1082 -21
rect -82 -82 1082 -61
<< via1 >>
rect 32 1057 968 1061
rect 32 1025 968 1057
rect 32 1021 968 1025
rect -61 32 -57 968
rect -57 32 -25 968
rect -25 32 -21 968
rect 1021 32 1025 968
rect 1025 32 1057 968
rect 1057 32 1061 968
rect 32 -25 968 -21
rect 32 -57 968 -25
rect 32 -61 968 -57
<< metal2 >>
rect -82 1061 1082 1082
rect -82 1021 32 1061
rect 968 1021 1082 1061
rect -82 1000 1082 1021
rect -82 968 0 1000
rect -82 32 -61 968
rect -21 32 0 968
rect -82 0 0 32
rect 1000 968 1082 1000
rect 1000 32 1021 968
rect 1061 32 1082 968
rect 1000 0 1082 32
rect -82 -21 1082 0
rect -82 -61 32 -21
rect 968 -61 1082 -21
rect -82 -82 1082 -61
<< labels >>
rlabel metal2 -82 -82 1082 0 0 B
port 1 nsew
<< properties >>
string FIXED_BBOX -82 -82 1082 1082
string generated_by tests/cases/make_check_cases.tcl
<< end >>
