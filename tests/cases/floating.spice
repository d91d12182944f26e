* floating, a hand-written extracted cell with two floating fill nets
.subckt floating a b vss
X0 a b vss rppd l=10u w=1u
C0 f1 a 2f
C1 f1 vss 6f
C2 f1 f2 1f
C3 f2 b 1f
C4 f2 vss 3f
C5 a vss 4f
C6 f2 vss 0.001a
Rfloat0 f1 0 1e15
Rfloat1 f2 0 1e15
.ends floating
