# Drawn bgr_core: make layout, make pex

layout pex:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
