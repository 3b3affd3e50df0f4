crossing deck with an include that does not exist
.include spice/absent.sp
.end
