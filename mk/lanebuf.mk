# ----------------------------------------------------------------------------
# lanebuf.mk   lane buffer pushing bench
# ----------------------------------------------------------------------------

.PHONY: lanebuf-push

lanebuf-push:
	@mkdir -p build/lanebuf_push
	tclsh benches/lanebuf_push.tcl
