Design notes
============

Each design failure met while the blocks were built is kept here with its cause
and its fix.

Sizing tables
-------------

The first sweep of pfet_01v8_lvt at L = 0.15 um stopped ngspice with no valid
model. The kit bins that device from L = 0.35 um only, so its table starts there.
