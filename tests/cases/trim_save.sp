device check save list
xcore in out vdd 0 core
.save v(in) v(out)
+ v(xcore.xcell.g)
.end
