* The cells of bench model_fast
.subckt unit a b
r1 a b 1k
.ends
