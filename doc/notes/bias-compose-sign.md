# bias bench: compose read a negative value as a subtraction

The first version of the zero-state start-up check gathered the settled currents
with `compose settled values $&i1 ... $&j5` and took the least of them. With the
start-up device removed, the copy whose currents settled at -9 pA still reported a
least current of 9.95 uA. `compose` reads its list as expressions, so
`9.9e-06 -9.4e-12` became one value, the difference, and the negative entry
vanished. The bench now takes every least and greatest value, the older `ib_min_ua`
and `ib_max_ua` included, with nested `min()` and `max()`, which keep the sign.
