# Pump bench states silently wrong

In the first pump bench run the DN sweep showed a plausible 13.8 uA, but UP and UPB
were both high, and so were DN and DNB. Inside `.control`, `alter vx
dc={vdd}` sets the source to 0 V without an error, because braces are not
evaluated there. The bench now reads the supply from the first sweep into a
control variable and alters with `dc=$vsup`. Note also that `<` and `>` in a
control line are redirections, so comparisons are written `lt` and `gt`.
