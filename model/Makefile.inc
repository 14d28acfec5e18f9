# -----------------------------------------------------------------------------
# model/Makefile.inc   real-number model and the logic bench
# -----------------------------------------------------------------------------

MODEL_BUILD   := build/model
MODEL_SOURCES := model/levelgear_model.sv model/levelgear_reference.sv \
                 model/levelgear_monitor.sv model/levelgear_harness.sv
MODEL_RUN     := $(MODEL_BUILD)/model_run.vvp
MODEL_PARAMS  ?= tests/cases/model_tt.txt
MODEL_N       ?= 15

.PHONY: model model-run logic-bench

$(MODEL_BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- model run
model: $(MODEL_RUN)

$(MODEL_RUN): model/model_run.sv $(MODEL_SOURCES) $(LOGIC_SOURCES) | $(MODEL_BUILD)
	iverilog -g2012 -s model_run -o $@ model/model_run.sv $(MODEL_SOURCES) $(LOGIC_SOURCES)

model-run: $(MODEL_RUN)
	vvp -n $(MODEL_RUN) +params=$(MODEL_PARAMS) +n=$(MODEL_N)

# ---------------------------------------------------------------- logic bench
logic-bench:
	$(PYTHON) benches/logic.py
