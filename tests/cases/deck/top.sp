* deck::inline case: a top that includes a child by $ROOT and defines two subcircuits
.include "$ROOT/child.spice"
.subckt keep a b
r1 a b 1k
.ends keep
.subckt drawn a b
r1 a b 2k
.ends drawn
xk n1 0 keep
.end
