* static threshold code from parameter code
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
Vb0 cb0 0 {bit0}
Vb1 cb1 0 {bit1}
Vb2 cb2 0 {bit2}
Xc0 cb0 code0 vddl logic_drive
Xc1 cb1 code1 vddl logic_drive
Xc2 cb2 code2 vddl logic_drive

* nominal assert amplitude of the code, peak differential
.param anom = {code < 0.5 ? 0.020 : code < 1.5 ? 0.025 : code < 2.5 ? 0.032 : code < 3.5 ? 0.040 : code < 4.5 ? 0.050 : code < 5.5 ? 0.075 : code < 6.5 ? 0.110 : 0.160}
