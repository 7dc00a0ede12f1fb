.subckt unit a b
.model logic d_cosim simulation="$ROOT/build/cosim/logic.so"
r1 a b 1k
.ends unit
