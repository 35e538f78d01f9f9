* deck::subcircuits case: two definitions, one indented and in upper case
.subckt drawn a b
r1 a b 2k
.ends
  .SUBCKT Other x y
r2 x y 1k
.ends
