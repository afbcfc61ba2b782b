Design notes
============

- The s2d tail lost saturation at slow_cold with a 0.13 um pair. A 0.18 um pair lifted its source by about 35 mV.
- The comparator offset sigma is 3.24 mV at tt over 20 samples, because the latch pair refers to the input at about 1:1. It is not fixed yet.
