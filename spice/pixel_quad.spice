* pixel quad

.subckt pixel_quad anode0 anode1 anode2 anode3 vq win rst0 rst1 rst2 rst3
+ sel0 sel1 sel2 sel3 vrst col preset transfer vdd vss
xpixel0 anode0 vq win rst0 sel0 vrst col preset transfer vdd vss pixel
xpixel1 anode1 vq win rst1 sel1 vrst col preset transfer vdd vss pixel
xpixel2 anode2 vq win rst2 sel2 vrst col preset transfer vdd vss pixel
xpixel3 anode3 vq win rst3 sel3 vrst col preset transfer vdd vss pixel
.ends
