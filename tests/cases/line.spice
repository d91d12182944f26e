* line, a hand-written distributed poly line of 40 segments
.subckt line a b vss
X0 a n1 vss rppd l=48.92u w=0.5u
X1 n1 n2 vss rppd l=48.92u w=0.5u
X2 n2 n3 vss rppd l=48.92u w=0.5u
X3 n3 n4 vss rppd l=48.92u w=0.5u
X4 n4 n5 vss rppd l=48.92u w=0.5u
X5 n5 n6 vss rppd l=48.92u w=0.5u
X6 n6 n7 vss rppd l=48.92u w=0.5u
X7 n7 n8 vss rppd l=48.92u w=0.5u
X8 n8 n9 vss rppd l=48.92u w=0.5u
X9 n9 n10 vss rppd l=48.92u w=0.5u
X10 n10 n11 vss rppd l=48.92u w=0.5u
X11 n11 n12 vss rppd l=48.92u w=0.5u
X12 n12 n13 vss rppd l=48.92u w=0.5u
X13 n13 n14 vss rppd l=48.92u w=0.5u
X14 n14 n15 vss rppd l=48.92u w=0.5u
X15 n15 n16 vss rppd l=48.92u w=0.5u
X16 n16 n17 vss rppd l=48.92u w=0.5u
X17 n17 n18 vss rppd l=48.92u w=0.5u
X18 n18 n19 vss rppd l=48.92u w=0.5u
X19 n19 n20 vss rppd l=48.92u w=0.5u
X20 n20 n21 vss rppd l=48.92u w=0.5u
X21 n21 n22 vss rppd l=48.92u w=0.5u
X22 n22 n23 vss rppd l=48.92u w=0.5u
X23 n23 n24 vss rppd l=48.92u w=0.5u
X24 n24 n25 vss rppd l=48.92u w=0.5u
X25 n25 n26 vss rppd l=48.92u w=0.5u
X26 n26 n27 vss rppd l=48.92u w=0.5u
X27 n27 n28 vss rppd l=48.92u w=0.5u
X28 n28 n29 vss rppd l=48.92u w=0.5u
X29 n29 n30 vss rppd l=48.92u w=0.5u
X30 n30 n31 vss rppd l=48.92u w=0.5u
X31 n31 n32 vss rppd l=48.92u w=0.5u
X32 n32 n33 vss rppd l=48.92u w=0.5u
X33 n33 n34 vss rppd l=48.92u w=0.5u
X34 n34 n35 vss rppd l=48.92u w=0.5u
X35 n35 n36 vss rppd l=48.92u w=0.5u
X36 n36 n37 vss rppd l=48.92u w=0.5u
X37 n37 n38 vss rppd l=48.92u w=0.5u
X38 n38 n39 vss rppd l=48.92u w=0.5u
X39 n39 b vss rppd l=48.92u w=0.5u
C1 n1 vss 0.5f
C2 n2 vss 0.5f
C3 n3 vss 0.5f
C4 n4 vss 0.5f
C5 n5 vss 0.5f
C6 n6 vss 0.5f
C7 n7 vss 0.5f
C8 n8 vss 0.5f
C9 n9 vss 0.5f
C10 n10 vss 0.5f
C11 n11 vss 0.5f
C12 n12 vss 0.5f
C13 n13 vss 0.5f
C14 n14 vss 0.5f
C15 n15 vss 0.5f
C16 n16 vss 0.5f
C17 n17 vss 0.5f
C18 n18 vss 0.5f
C19 n19 vss 0.5f
C20 n20 vss 0.5f
C21 n21 vss 0.5f
C22 n22 vss 0.5f
C23 n23 vss 0.5f
C24 n24 vss 0.5f
C25 n25 vss 0.5f
C26 n26 vss 0.5f
C27 n27 vss 0.5f
C28 n28 vss 0.5f
C29 n29 vss 0.5f
C30 n30 vss 0.5f
C31 n31 vss 0.5f
C32 n32 vss 0.5f
C33 n33 vss 0.5f
C34 n34 vss 0.5f
C35 n35 vss 0.5f
C36 n36 vss 0.5f
C37 n37 vss 0.5f
C38 n38 vss 0.5f
C39 n39 vss 0.5f
.ends line
