magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 300 -300 500 -200
<< metal1 >>
rect 0 0 500 100
rect 0 125 500 141
<< end >>
