* Divide-by-8 stand-in: three toggle stages in ripple (s0 s1 are not decoded, 01 assumed)
.subckt tspc_beh vdd vss rst clk s0 s1 fb
X1 vdd vss clk q1b rst q1 q1b dff_beh
X2 vdd vss q1b q2b rst q2 q2b dff_beh
X3 vdd vss q2b q3b rst fb q3b dff_beh
Rs0 s0 vss 1g
Rs1 s1 vss 1g
.ends
