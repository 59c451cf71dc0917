Title line
.include model_include.spice
x1 a b $ROOT/build/x
.end
