# cp_main and cp_wide share IB_CP

The top level connects one bias output (IB_CP) to both pumps. If cp_wide had its
own diode on the pin, it would take half of the 10 uA and cp_main's current would
drop to about half. cp_main therefore holds the only diode, and cp_wide uses the
pin as a gate voltage only, for its copy of cp_main's master current. A cp_wide on
its own bench needs cp_main (or another diode) on IB_CP.
