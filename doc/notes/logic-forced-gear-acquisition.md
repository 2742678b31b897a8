# Forced narrow gear case that never tripped the indicator

With the measured parameters at tt the loop acquires the search's release in the
narrow gear without the indicator's ACQ rising (the lock-time run shows no gear
change at tt or fast). The forced-gear case then relocked at N = 20 in the forced
narrow gear with ACQ low throughout, so it could not show that lock is judged from
ACQ while GEAR is held narrow, and its own guard failed it. The case now steps the
ring's frequency down by 3 % while locked in the forced narrow gear: ACQ must rise,
lock must drop with GEAR still narrow, and the loop must lock again after the new
search.
