* Pomtra read channel, package to DRAM, 40 ohm single-ended

* The loss sits in six ladder sections, fitted to S21 with the delay taken out, and a
* lossless line behind them carries the flight delay. Checked by bench/characterise/channel_check.py.

* series element of one section, k = 0.5 for the two end halves
.subckt channel_series a b k=1
rdc a s1 {1.109*k}
lext s1 s2 {309p*k}
rskin1 s2 s3 {1.916*k}
lskin1 s2 s3 {487p*k}
rskin2 s3 s4 {6.065*k}
lskin2 s3 s4 {209.5p*k}
rskin3 s4 b {13.54*k}
lskin3 s4 b {97.6p*k}
.ends channel_series

* shunt element of one section
.subckt channel_shunt a
cext a 0 110.7f
rdiel1 a d1 583
cdiel1 d1 0 176f
rdiel2 a d2 86.9
cdiel2 d2 0 106.9f
.ends channel_shunt

.subckt channel near far
xs0 near n1 channel_series k=0.5
xp1 n1 channel_shunt
xs1 n1 n2 channel_series
xp2 n2 channel_shunt
xs2 n2 n3 channel_series
xp3 n3 channel_shunt
xs3 n3 n4 channel_series
xp4 n4 channel_shunt
xs4 n4 n5 channel_series
xp5 n5 channel_shunt
xs5 n5 n6 channel_series
xp6 n6 channel_shunt
xs6 n6 lossy channel_series k=0.5

* The ladder itself has 68 ps of phase delay at 4 GHz, so 82 ps here brings the channel
* to 150 ps.
tflight lossy 0 far 0 z0=40 td=82p rel=10
.ends channel
