* pfd_window
* ------------------------------------------------------------------------------------------
* pfd_window: detector reset delay, pulse width and lock window
* ------------------------------------------------------------------------------------------

* ---- supplies and ties
vddd vddd 0 {vddd}
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo

* ---- stimulus
* four detectors on one ref
*   a   wsel 0   ref leads   450 .. 1350 ps in 30 ps steps
*   b   wsel 0   div leads   450 .. 1350 ps in 30 ps steps
*   c   wsel 1   ref leads   1150 .. 3250 ps in 60 ps steps
*   d   wsel 1   div leads   1150 .. 3250 ps in 60 ps steps
* The error between the rising edges grows one step a cycle after 3 cycles at zero error.
* 50 ps edges, 200 ohm, kit buffers
* REFCLK arrives through a kit buffer in the top level, and div from cml2cmos is a CMOS edge of
* the same kind.
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0 1.48000e-07 0 1.48050e-07 {vddd} 1.52000e-07 {vddd} 1.52050e-07 0 1.56000e-07 0 1.56050e-07 {vddd} 1.60000e-07 {vddd} 1.60050e-07 0 1.64000e-07 0 1.64050e-07 {vddd} 1.68000e-07 {vddd} 1.68050e-07 0 1.72000e-07 0 1.72050e-07 {vddd} 1.76000e-07 {vddd} 1.76050e-07 0 1.80000e-07 0 1.80050e-07 {vddd} 1.84000e-07 {vddd} 1.84050e-07 0 1.88000e-07 0 1.88050e-07 {vddd} 1.92000e-07 {vddd} 1.92050e-07 0 1.96000e-07 0 1.96050e-07 {vddd} 2.00000e-07 {vddd} 2.00050e-07 0 2.04000e-07 0 2.04050e-07 {vddd} 2.08000e-07 {vddd} 2.08050e-07 0 2.12000e-07 0 2.12050e-07 {vddd} 2.16000e-07 {vddd} 2.16050e-07 0 2.20000e-07 0 2.20050e-07 {vddd} 2.24000e-07 {vddd} 2.24050e-07 0 2.28000e-07 0 2.28050e-07 {vddd} 2.32000e-07 {vddd} 2.32050e-07 0 2.36000e-07 0 2.36050e-07 {vddd} 2.40000e-07 {vddd} 2.40050e-07 0 2.44000e-07 0 2.44050e-07 {vddd} 2.48000e-07 {vddd} 2.48050e-07 0 2.52000e-07 0 2.52050e-07 {vddd} 2.56000e-07 {vddd} 2.56050e-07 0 2.60000e-07 0 2.60050e-07 {vddd} 2.64000e-07 {vddd} 2.64050e-07 0 2.68000e-07 0 2.68050e-07 {vddd} 2.72000e-07 {vddd} 2.72050e-07 0 2.76000e-07 0 2.76050e-07 {vddd} 2.80000e-07 {vddd} 2.80050e-07 0 2.84000e-07 0 2.84050e-07 {vddd} 2.88000e-07 {vddd} 2.88050e-07 0 2.92000e-07 0 2.92050e-07 {vddd} 2.96000e-07 {vddd} 2.96050e-07 0 3.00000e-07 0 3.00050e-07 {vddd} 3.04000e-07 {vddd} 3.04050e-07 0 3.08000e-07 0 3.08050e-07 {vddd} 3.12000e-07 {vddd} 3.12050e-07 0 3.16000e-07 0 3.16050e-07 {vddd} 3.20000e-07 {vddd} 3.20050e-07 0 3.24000e-07 0 3.24050e-07 {vddd} 3.28000e-07 {vddd} 3.28050e-07 0 3.32000e-07 0 3.32050e-07 {vddd} 3.36000e-07 {vddd} 3.36050e-07 0 3.40000e-07 0 3.40050e-07 {vddd} 3.44000e-07 {vddd} 3.44050e-07 0)
vdiva divsa 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.44500e-08 0 4.45000e-08 {vddd} 4.84500e-08 {vddd} 4.85000e-08 0 5.24800e-08 0 5.25300e-08 {vddd} 5.64800e-08 {vddd} 5.65300e-08 0 6.05100e-08 0 6.05600e-08 {vddd} 6.45100e-08 {vddd} 6.45600e-08 0 6.85400e-08 0 6.85900e-08 {vddd} 7.25400e-08 {vddd} 7.25900e-08 0 7.65700e-08 0 7.66200e-08 {vddd} 8.05700e-08 {vddd} 8.06200e-08 0 8.46000e-08 0 8.46500e-08 {vddd} 8.86000e-08 {vddd} 8.86500e-08 0 9.26300e-08 0 9.26800e-08 {vddd} 9.66300e-08 {vddd} 9.66800e-08 0 1.00660e-07 0 1.00710e-07 {vddd} 1.04660e-07 {vddd} 1.04710e-07 0 1.08690e-07 0 1.08740e-07 {vddd} 1.12690e-07 {vddd} 1.12740e-07 0 1.16720e-07 0 1.16770e-07 {vddd} 1.20720e-07 {vddd} 1.20770e-07 0 1.24750e-07 0 1.24800e-07 {vddd} 1.28750e-07 {vddd} 1.28800e-07 0 1.32780e-07 0 1.32830e-07 {vddd} 1.36780e-07 {vddd} 1.36830e-07 0 1.40810e-07 0 1.40860e-07 {vddd} 1.44810e-07 {vddd} 1.44860e-07 0 1.48840e-07 0 1.48890e-07 {vddd} 1.52840e-07 {vddd} 1.52890e-07 0 1.56870e-07 0 1.56920e-07 {vddd} 1.60870e-07 {vddd} 1.60920e-07 0 1.64900e-07 0 1.64950e-07 {vddd} 1.68900e-07 {vddd} 1.68950e-07 0 1.72930e-07 0 1.72980e-07 {vddd} 1.76930e-07 {vddd} 1.76980e-07 0 1.80960e-07 0 1.81010e-07 {vddd} 1.84960e-07 {vddd} 1.85010e-07 0 1.88990e-07 0 1.89040e-07 {vddd} 1.92990e-07 {vddd} 1.93040e-07 0 1.97020e-07 0 1.97070e-07 {vddd} 2.01020e-07 {vddd} 2.01070e-07 0 2.05050e-07 0 2.05100e-07 {vddd} 2.09050e-07 {vddd} 2.09100e-07 0 2.13080e-07 0 2.13130e-07 {vddd} 2.17080e-07 {vddd} 2.17130e-07 0 2.21110e-07 0 2.21160e-07 {vddd} 2.25110e-07 {vddd} 2.25160e-07 0 2.29140e-07 0 2.29190e-07 {vddd} 2.33140e-07 {vddd} 2.33190e-07 0 2.37170e-07 0 2.37220e-07 {vddd} 2.41170e-07 {vddd} 2.41220e-07 0 2.45200e-07 0 2.45250e-07 {vddd} 2.49200e-07 {vddd} 2.49250e-07 0 2.53230e-07 0 2.53280e-07 {vddd} 2.57230e-07 {vddd} 2.57280e-07 0 2.61260e-07 0 2.61310e-07 {vddd} 2.65260e-07 {vddd} 2.65310e-07 0 2.69290e-07 0 2.69340e-07 {vddd} 2.73290e-07 {vddd} 2.73340e-07 0 2.77320e-07 0 2.77370e-07 {vddd} 2.81320e-07 {vddd} 2.81370e-07 0 2.85350e-07 0 2.85400e-07 {vddd} 2.89350e-07 {vddd} 2.89400e-07 0 2.93350e-07 0 2.93400e-07 {vddd} 2.97350e-07 {vddd} 2.97400e-07 0 3.01350e-07 0 3.01400e-07 {vddd} 3.05350e-07 {vddd} 3.05400e-07 0 3.09350e-07 0 3.09400e-07 {vddd} 3.13350e-07 {vddd} 3.13400e-07 0 3.17350e-07 0 3.17400e-07 {vddd} 3.21350e-07 {vddd} 3.21400e-07 0 3.25350e-07 0 3.25400e-07 {vddd} 3.29350e-07 {vddd} 3.29400e-07 0 3.33350e-07 0 3.33400e-07 {vddd} 3.37350e-07 {vddd} 3.37400e-07 0 3.41350e-07 0 3.41400e-07 {vddd} 3.45350e-07 {vddd} 3.45400e-07 0)
vdivb divsb 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.35500e-08 0 4.36000e-08 {vddd} 4.75500e-08 {vddd} 4.76000e-08 0 5.15200e-08 0 5.15700e-08 {vddd} 5.55200e-08 {vddd} 5.55700e-08 0 5.94900e-08 0 5.95400e-08 {vddd} 6.34900e-08 {vddd} 6.35400e-08 0 6.74600e-08 0 6.75100e-08 {vddd} 7.14600e-08 {vddd} 7.15100e-08 0 7.54300e-08 0 7.54800e-08 {vddd} 7.94300e-08 {vddd} 7.94800e-08 0 8.34000e-08 0 8.34500e-08 {vddd} 8.74000e-08 {vddd} 8.74500e-08 0 9.13700e-08 0 9.14200e-08 {vddd} 9.53700e-08 {vddd} 9.54200e-08 0 9.93400e-08 0 9.93900e-08 {vddd} 1.03340e-07 {vddd} 1.03390e-07 0 1.07310e-07 0 1.07360e-07 {vddd} 1.11310e-07 {vddd} 1.11360e-07 0 1.15280e-07 0 1.15330e-07 {vddd} 1.19280e-07 {vddd} 1.19330e-07 0 1.23250e-07 0 1.23300e-07 {vddd} 1.27250e-07 {vddd} 1.27300e-07 0 1.31220e-07 0 1.31270e-07 {vddd} 1.35220e-07 {vddd} 1.35270e-07 0 1.39190e-07 0 1.39240e-07 {vddd} 1.43190e-07 {vddd} 1.43240e-07 0 1.47160e-07 0 1.47210e-07 {vddd} 1.51160e-07 {vddd} 1.51210e-07 0 1.55130e-07 0 1.55180e-07 {vddd} 1.59130e-07 {vddd} 1.59180e-07 0 1.63100e-07 0 1.63150e-07 {vddd} 1.67100e-07 {vddd} 1.67150e-07 0 1.71070e-07 0 1.71120e-07 {vddd} 1.75070e-07 {vddd} 1.75120e-07 0 1.79040e-07 0 1.79090e-07 {vddd} 1.83040e-07 {vddd} 1.83090e-07 0 1.87010e-07 0 1.87060e-07 {vddd} 1.91010e-07 {vddd} 1.91060e-07 0 1.94980e-07 0 1.95030e-07 {vddd} 1.98980e-07 {vddd} 1.99030e-07 0 2.02950e-07 0 2.03000e-07 {vddd} 2.06950e-07 {vddd} 2.07000e-07 0 2.10920e-07 0 2.10970e-07 {vddd} 2.14920e-07 {vddd} 2.14970e-07 0 2.18890e-07 0 2.18940e-07 {vddd} 2.22890e-07 {vddd} 2.22940e-07 0 2.26860e-07 0 2.26910e-07 {vddd} 2.30860e-07 {vddd} 2.30910e-07 0 2.34830e-07 0 2.34880e-07 {vddd} 2.38830e-07 {vddd} 2.38880e-07 0 2.42800e-07 0 2.42850e-07 {vddd} 2.46800e-07 {vddd} 2.46850e-07 0 2.50770e-07 0 2.50820e-07 {vddd} 2.54770e-07 {vddd} 2.54820e-07 0 2.58740e-07 0 2.58790e-07 {vddd} 2.62740e-07 {vddd} 2.62790e-07 0 2.66710e-07 0 2.66760e-07 {vddd} 2.70710e-07 {vddd} 2.70760e-07 0 2.74680e-07 0 2.74730e-07 {vddd} 2.78680e-07 {vddd} 2.78730e-07 0 2.82650e-07 0 2.82700e-07 {vddd} 2.86650e-07 {vddd} 2.86700e-07 0 2.90650e-07 0 2.90700e-07 {vddd} 2.94650e-07 {vddd} 2.94700e-07 0 2.98650e-07 0 2.98700e-07 {vddd} 3.02650e-07 {vddd} 3.02700e-07 0 3.06650e-07 0 3.06700e-07 {vddd} 3.10650e-07 {vddd} 3.10700e-07 0 3.14650e-07 0 3.14700e-07 {vddd} 3.18650e-07 {vddd} 3.18700e-07 0 3.22650e-07 0 3.22700e-07 {vddd} 3.26650e-07 {vddd} 3.26700e-07 0 3.30650e-07 0 3.30700e-07 {vddd} 3.34650e-07 {vddd} 3.34700e-07 0 3.38650e-07 0 3.38700e-07 {vddd} 3.42650e-07 {vddd} 3.42700e-07 0)
vdivc divsc 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.51500e-08 0 4.52000e-08 {vddd} 4.91500e-08 {vddd} 4.92000e-08 0 5.32100e-08 0 5.32600e-08 {vddd} 5.72100e-08 {vddd} 5.72600e-08 0 6.12700e-08 0 6.13200e-08 {vddd} 6.52700e-08 {vddd} 6.53200e-08 0 6.93300e-08 0 6.93800e-08 {vddd} 7.33300e-08 {vddd} 7.33800e-08 0 7.73900e-08 0 7.74400e-08 {vddd} 8.13900e-08 {vddd} 8.14400e-08 0 8.54500e-08 0 8.55000e-08 {vddd} 8.94500e-08 {vddd} 8.95000e-08 0 9.35100e-08 0 9.35600e-08 {vddd} 9.75100e-08 {vddd} 9.75600e-08 0 1.01570e-07 0 1.01620e-07 {vddd} 1.05570e-07 {vddd} 1.05620e-07 0 1.09630e-07 0 1.09680e-07 {vddd} 1.13630e-07 {vddd} 1.13680e-07 0 1.17690e-07 0 1.17740e-07 {vddd} 1.21690e-07 {vddd} 1.21740e-07 0 1.25750e-07 0 1.25800e-07 {vddd} 1.29750e-07 {vddd} 1.29800e-07 0 1.33810e-07 0 1.33860e-07 {vddd} 1.37810e-07 {vddd} 1.37860e-07 0 1.41870e-07 0 1.41920e-07 {vddd} 1.45870e-07 {vddd} 1.45920e-07 0 1.49930e-07 0 1.49980e-07 {vddd} 1.53930e-07 {vddd} 1.53980e-07 0 1.57990e-07 0 1.58040e-07 {vddd} 1.61990e-07 {vddd} 1.62040e-07 0 1.66050e-07 0 1.66100e-07 {vddd} 1.70050e-07 {vddd} 1.70100e-07 0 1.74110e-07 0 1.74160e-07 {vddd} 1.78110e-07 {vddd} 1.78160e-07 0 1.82170e-07 0 1.82220e-07 {vddd} 1.86170e-07 {vddd} 1.86220e-07 0 1.90230e-07 0 1.90280e-07 {vddd} 1.94230e-07 {vddd} 1.94280e-07 0 1.98290e-07 0 1.98340e-07 {vddd} 2.02290e-07 {vddd} 2.02340e-07 0 2.06350e-07 0 2.06400e-07 {vddd} 2.10350e-07 {vddd} 2.10400e-07 0 2.14410e-07 0 2.14460e-07 {vddd} 2.18410e-07 {vddd} 2.18460e-07 0 2.22470e-07 0 2.22520e-07 {vddd} 2.26470e-07 {vddd} 2.26520e-07 0 2.30530e-07 0 2.30580e-07 {vddd} 2.34530e-07 {vddd} 2.34580e-07 0 2.38590e-07 0 2.38640e-07 {vddd} 2.42590e-07 {vddd} 2.42640e-07 0 2.46650e-07 0 2.46700e-07 {vddd} 2.50650e-07 {vddd} 2.50700e-07 0 2.54710e-07 0 2.54760e-07 {vddd} 2.58710e-07 {vddd} 2.58760e-07 0 2.62770e-07 0 2.62820e-07 {vddd} 2.66770e-07 {vddd} 2.66820e-07 0 2.70830e-07 0 2.70880e-07 {vddd} 2.74830e-07 {vddd} 2.74880e-07 0 2.78890e-07 0 2.78940e-07 {vddd} 2.82890e-07 {vddd} 2.82940e-07 0 2.86950e-07 0 2.87000e-07 {vddd} 2.90950e-07 {vddd} 2.91000e-07 0 2.95010e-07 0 2.95060e-07 {vddd} 2.99010e-07 {vddd} 2.99060e-07 0 3.03070e-07 0 3.03120e-07 {vddd} 3.07070e-07 {vddd} 3.07120e-07 0 3.11130e-07 0 3.11180e-07 {vddd} 3.15130e-07 {vddd} 3.15180e-07 0 3.19190e-07 0 3.19240e-07 {vddd} 3.23190e-07 {vddd} 3.23240e-07 0 3.27250e-07 0 3.27300e-07 {vddd} 3.31250e-07 {vddd} 3.31300e-07 0 3.35250e-07 0 3.35300e-07 {vddd} 3.39250e-07 {vddd} 3.39300e-07 0 3.43250e-07 0 3.43300e-07 {vddd} 3.47250e-07 {vddd} 3.47300e-07 0)
vdivd divsd 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.28500e-08 0 4.29000e-08 {vddd} 4.68500e-08 {vddd} 4.69000e-08 0 5.07900e-08 0 5.08400e-08 {vddd} 5.47900e-08 {vddd} 5.48400e-08 0 5.87300e-08 0 5.87800e-08 {vddd} 6.27300e-08 {vddd} 6.27800e-08 0 6.66700e-08 0 6.67200e-08 {vddd} 7.06700e-08 {vddd} 7.07200e-08 0 7.46100e-08 0 7.46600e-08 {vddd} 7.86100e-08 {vddd} 7.86600e-08 0 8.25500e-08 0 8.26000e-08 {vddd} 8.65500e-08 {vddd} 8.66000e-08 0 9.04900e-08 0 9.05400e-08 {vddd} 9.44900e-08 {vddd} 9.45400e-08 0 9.84300e-08 0 9.84800e-08 {vddd} 1.02430e-07 {vddd} 1.02480e-07 0 1.06370e-07 0 1.06420e-07 {vddd} 1.10370e-07 {vddd} 1.10420e-07 0 1.14310e-07 0 1.14360e-07 {vddd} 1.18310e-07 {vddd} 1.18360e-07 0 1.22250e-07 0 1.22300e-07 {vddd} 1.26250e-07 {vddd} 1.26300e-07 0 1.30190e-07 0 1.30240e-07 {vddd} 1.34190e-07 {vddd} 1.34240e-07 0 1.38130e-07 0 1.38180e-07 {vddd} 1.42130e-07 {vddd} 1.42180e-07 0 1.46070e-07 0 1.46120e-07 {vddd} 1.50070e-07 {vddd} 1.50120e-07 0 1.54010e-07 0 1.54060e-07 {vddd} 1.58010e-07 {vddd} 1.58060e-07 0 1.61950e-07 0 1.62000e-07 {vddd} 1.65950e-07 {vddd} 1.66000e-07 0 1.69890e-07 0 1.69940e-07 {vddd} 1.73890e-07 {vddd} 1.73940e-07 0 1.77830e-07 0 1.77880e-07 {vddd} 1.81830e-07 {vddd} 1.81880e-07 0 1.85770e-07 0 1.85820e-07 {vddd} 1.89770e-07 {vddd} 1.89820e-07 0 1.93710e-07 0 1.93760e-07 {vddd} 1.97710e-07 {vddd} 1.97760e-07 0 2.01650e-07 0 2.01700e-07 {vddd} 2.05650e-07 {vddd} 2.05700e-07 0 2.09590e-07 0 2.09640e-07 {vddd} 2.13590e-07 {vddd} 2.13640e-07 0 2.17530e-07 0 2.17580e-07 {vddd} 2.21530e-07 {vddd} 2.21580e-07 0 2.25470e-07 0 2.25520e-07 {vddd} 2.29470e-07 {vddd} 2.29520e-07 0 2.33410e-07 0 2.33460e-07 {vddd} 2.37410e-07 {vddd} 2.37460e-07 0 2.41350e-07 0 2.41400e-07 {vddd} 2.45350e-07 {vddd} 2.45400e-07 0 2.49290e-07 0 2.49340e-07 {vddd} 2.53290e-07 {vddd} 2.53340e-07 0 2.57230e-07 0 2.57280e-07 {vddd} 2.61230e-07 {vddd} 2.61280e-07 0 2.65170e-07 0 2.65220e-07 {vddd} 2.69170e-07 {vddd} 2.69220e-07 0 2.73110e-07 0 2.73160e-07 {vddd} 2.77110e-07 {vddd} 2.77160e-07 0 2.81050e-07 0 2.81100e-07 {vddd} 2.85050e-07 {vddd} 2.85100e-07 0 2.88990e-07 0 2.89040e-07 {vddd} 2.92990e-07 {vddd} 2.93040e-07 0 2.96930e-07 0 2.96980e-07 {vddd} 3.00930e-07 {vddd} 3.00980e-07 0 3.04870e-07 0 3.04920e-07 {vddd} 3.08870e-07 {vddd} 3.08920e-07 0 3.12810e-07 0 3.12860e-07 {vddd} 3.16810e-07 {vddd} 3.16860e-07 0 3.20750e-07 0 3.20800e-07 {vddd} 3.24750e-07 {vddd} 3.24800e-07 0 3.28750e-07 0 3.28800e-07 {vddd} 3.32750e-07 {vddd} 3.32800e-07 0 3.36750e-07 0 3.36800e-07 {vddd} 3.40750e-07 {vddd} 3.40800e-07 0)

* ---- detectors and loads
* Load each output with the pump's first kit cells (up, dn: buf_2; upb, dnb: inv_1) and 5 fF of
* wire. pe_ok drives 30 fF of run to the logic and a kit flop's D input, its first register.

* detector a: wsel 0
rrefa refs refra 200
rdiva divsa divra 200
xbra refa refra vddd 0 sg13g2_buf_1
xbda diva divra vddd 0 sg13g2_buf_1
xbwa wsela lo vddd 0 sg13g2_buf_1
xpa vddd 0 refa diva wsela upa upba dna dnba pea pfd
xl1a lua upa vddd 0 sg13g2_buf_2
xl2a luba upba vddd 0 sg13g2_inv_1
xl3a lda dna vddd 0 sg13g2_buf_2
xl4a ldba dnba vddd 0 sg13g2_inv_1
xwupa upa 0 cparasitic c=5f
xwupba upba 0 cparasitic c=5f
xwdna dna 0 cparasitic c=5f
xwdnba dnba 0 cparasitic c=5f
xwpa pea 0 cparasitic c=30f
xlfa lqa lqna refa pea hi vddd 0 sg13g2_dfrbp_1

* detector b: wsel 0
rrefb refs refrb 200
rdivb divsb divrb 200
xbrb refb refrb vddd 0 sg13g2_buf_1
xbdb divb divrb vddd 0 sg13g2_buf_1
xbwb wselb lo vddd 0 sg13g2_buf_1
xpb vddd 0 refb divb wselb upb upbb dnb dnbb peb pfd
xl1b lub upb vddd 0 sg13g2_buf_2
xl2b lubb upbb vddd 0 sg13g2_inv_1
xl3b ldb dnb vddd 0 sg13g2_buf_2
xl4b ldbb dnbb vddd 0 sg13g2_inv_1
xwupb upb 0 cparasitic c=5f
xwupbb upbb 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xwdnbb dnbb 0 cparasitic c=5f
xwpb peb 0 cparasitic c=30f
xlfb lqb lqnb refb peb hi vddd 0 sg13g2_dfrbp_1

* detector c: wsel 1
rrefc refs refrc 200
rdivc divsc divrc 200
xbrc refc refrc vddd 0 sg13g2_buf_1
xbdc divc divrc vddd 0 sg13g2_buf_1
xbwc wselc hi vddd 0 sg13g2_buf_1
xpc vddd 0 refc divc wselc upc upbc dnc dnbc pec pfd
xl1c luc upc vddd 0 sg13g2_buf_2
xl2c lubc upbc vddd 0 sg13g2_inv_1
xl3c ldc dnc vddd 0 sg13g2_buf_2
xl4c ldbc dnbc vddd 0 sg13g2_inv_1
xwupc upc 0 cparasitic c=5f
xwupbc upbc 0 cparasitic c=5f
xwdnc dnc 0 cparasitic c=5f
xwdnbc dnbc 0 cparasitic c=5f
xwpc pec 0 cparasitic c=30f
xlfc lqc lqnc refc pec hi vddd 0 sg13g2_dfrbp_1

* detector d: wsel 1
rrefd refs refrd 200
rdivd divsd divrd 200
xbrd refd refrd vddd 0 sg13g2_buf_1
xbdd divd divrd vddd 0 sg13g2_buf_1
xbwd wseld hi vddd 0 sg13g2_buf_1
xpd vddd 0 refd divd wseld upd upbd dnd dnbd ped pfd
xl1d lud upd vddd 0 sg13g2_buf_2
xl2d lubd upbd vddd 0 sg13g2_inv_1
xl3d ldd dnd vddd 0 sg13g2_buf_2
xl4d ldbd dnbd vddd 0 sg13g2_inv_1
xwupd upd 0 cparasitic c=5f
xwupbd upbd 0 cparasitic c=5f
xwdnd dnd 0 cparasitic c=5f
xwdnbd dnbd 0 cparasitic c=5f
xwpd ped 0 cparasitic c=30f
xlfd lqd lqnd refd ped hi vddd 0 sg13g2_dfrbp_1

.tran 5p 3.4800e-07 0 40p

* ---- reset delay and minimum pulse width
.meas tran pfd_rst_delay trig v(xpa.rn) val='vddd/2' fall=1 td=2.70000e-08 targ v(xpa.rstb) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_min_up trig v(upa) val='vddd/2' rise=1 td=2.70000e-08 targ v(upa) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_min_dn trig v(dna) val='vddd/2' rise=1 td=2.70000e-08 targ v(dna) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_rst_delay_ps param='pfd_rst_delay*1e12'
.meas tran pfd_min_up_ps param='pfd_min_up*1e12'
.meas tran pfd_min_dn_ps param='pfd_min_dn*1e12'

* ---- lock window
* pe_ok falls after the first cycle whose error lies outside the window. The window is the mean
* of the last error inside and the first outside.
.meas tran tfa when v(pea)='vddd/2' fall=1 td=4.40000e-08
.meas tran ka param='floor((tfa - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win0_ref_ps param='(4.50000e-10 + (ka - 3 - 0.5)*3.00000e-11)*1e12'
.meas tran tfb when v(peb)='vddd/2' fall=1 td=4.40000e-08
.meas tran kb param='floor((tfb - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win0_div_ps param='(4.50000e-10 + (kb - 3 - 0.5)*3.00000e-11)*1e12'
.meas tran tfc when v(pec)='vddd/2' fall=1 td=4.40000e-08
.meas tran kc param='floor((tfc - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win1_ref_ps param='(1.15000e-09 + (kc - 3 - 0.5)*6.00000e-11)*1e12'
.meas tran tfd when v(ped)='vddd/2' fall=1 td=4.40000e-08
.meas tran kd param='floor((tfd - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win1_div_ps param='(1.15000e-09 + (kd - 3 - 0.5)*6.00000e-11)*1e12'

* pe_ok high at zero error
.meas tran pfd_pe_ok_high_v find v(pea) at=6.80000e-08
