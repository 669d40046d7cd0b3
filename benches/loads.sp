* Electrode loads
* The 10 kOhm load runs at code 32 in every bench (plan, Compliance).
.subckt load_3k7 a b
rseries a mid 3.7k
cdouble mid b 240n
.ends load_3k7

.subckt load_10k a b
rseries a mid 10k
cdouble mid b 100n
rfaradaic mid b 10Meg
.ends load_10k
