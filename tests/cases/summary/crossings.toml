include = "tests/cases/summary/limits.toml"

[[corner]]
name = "ss_x"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_x"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"

[[bench]]
name = "loop"
deck = "tests/cases/summary/stub.sp"

[[bench]]
name = "startup"
deck = "tests/cases/summary/stub.sp"

[[bench]]
name = "vco"
deck = "tests/cases/summary/stub.sp"

[[bench]]
name = "swing"
deck = "tests/cases/summary/stub.sp"

[[bench]]
name = "power"
deck = "tests/cases/summary/stub.sp"

[[bench]]
name = "model"
command = "bash tests/cases/summary/stub.sh"

[[bench]]
name = "pushing"
deck = "tests/cases/summary/stub.sp"
