# model: the comparison plot's title used os without importing it

The title of the model comparison plot (model/agreement.py) was given the run's name
from the ROBGEAR_RUN variable, but the module did not import os. The loop bench runs
every simulation first and draws this plot last, so it stopped at its very end and
every loop row came out "not measured". The unit tests called the comparison without
a plot path, so they never drew it. A loop run on a broken copy of the pump found it
before any CI run of the change.

Fix: model/agreement.py imports os, and a unit test now draws the plot through
agreement.compare with a path and the variable set.
