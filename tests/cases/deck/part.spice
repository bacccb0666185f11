* part
.param root_text = "$ROOT/x"
