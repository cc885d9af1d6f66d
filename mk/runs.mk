# ------------------------------------------------------------------------------------------
# runs.mk  recorded runs outside CI
# ------------------------------------------------------------------------------------------

RECORDED   := runs/recorded.toml
CROSSINGS  := ss_hot,ff_hot_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
JOBS       ?= 2

.PHONY: crossings mismatch overrange-corners

# ---- crossings ----------------------------------------------------------------------------
# Each block's shortest bench once at each crossing: pixel and sink (gain), amplifier and
# switches (settle), both loops (stab), bias (startup) and the twins (supply, no mismatch).
crossings: build
	@$(PROGRESS) build/runs/crossings signoff sim $(RECORDED) gain settle stab startup supply \
	    --corner $(CROSSINGS) -j $(JOBS) --out build/runs/crossings

# ---- mismatch at tt -----------------------------------------------------------------------
mismatch: build
	@$(PROGRESS) build/runs/mismatch signoff sim runs/mismatch.toml gain --corner tt -j $(JOBS) \
	    --out build/runs/mismatch

# ---- over-range ---------------------------------------------------------------------------
overrange-corners: build
	@$(PROGRESS) build/runs/overrange signoff sim $(RECORDED) overrange --corner tt,slow_cold,fast_hot \
	    -j $(JOBS) --out build/runs/overrange
