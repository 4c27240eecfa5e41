magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 600 -900 900 -800
<< psubdiffcont >>
rect 0 -300 100 -200
<< metal1 >>
rect 0 0 1000 100
rect 0 120 1000 136
<< end >>
