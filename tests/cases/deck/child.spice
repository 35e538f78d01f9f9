* deck::inline case: the included child
.subckt child a b
c1 a b 1f
.ends child
