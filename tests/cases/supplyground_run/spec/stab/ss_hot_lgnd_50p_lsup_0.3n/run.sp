* run at ss, 1.71 V, 85 C, res wcs, cap wcs, hbt wcs
.param lgnd=50p
.param lsup=0.3n
* the bench's own defaults, overridden by the lines that follow
.param lsup=0.5n lgnd=1p
.param lgnd=50p
.param lsup=0.3n
.end
