magic
tech ihp-sg13g2
timestamp 0
<< psubdiffcont >>
rect 0 -300 100 -200
use rules_magic_unit unit_0
array 0 2 600 0 1 600
timestamp 0
transform 1 0 0 0 1 0
box 0 -300 500 141
use rules_magic_odd odd_0
timestamp 0
transform 0 1 6000 1 0 2000
box 0 -900 1000 136
<< end >>
