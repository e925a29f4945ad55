magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect -50 -81 50 119
<< ndiff >>
rect -118 105 -50 119
rect -118 -67 -104 105
rect -72 -67 -50 105
rect -118 -81 -50 -67
rect 50 105 118 119
rect 50 -67 72 105
rect 104 -67 118 105
rect 50 -81 118 -67
<< ndiffc >>
rect -104 -67 -72 105
rect 72 -67 104 105
<< poly >>
rect -50 119 50 155
rect -50 -109 50 -81
rect -50 -141 -36 -109
rect 36 -141 50 -109
rect -50 -155 50 -141
<< polycont >>
rect -36 -141 36 -109
<< metal1 >>
rect -114 -67 -104 105
rect -72 -67 -62 105
rect 62 -67 72 105
rect 104 -67 114 105
rect -46 -141 -36 -109
rect 36 -141 46 -109
<< end >>
