* run at tt, 1.2 V, 27 C, res wcs, cap wcs, hbt wcs
.temp 27
