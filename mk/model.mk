# Loop model around the Verilated logic
MODEL_BUILD := $(BUILD)/model
MODEL_OBJ := $(MODEL_BUILD)/obj
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_LIBRARY_SOURCES := $(filter-out model/main.cpp model/model_test.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_VERILATED := $(MODEL_OBJ)/libVlasma_logic.a $(MODEL_OBJ)/libverilated.a
VERILATOR_INCLUDE = $(shell verilator --getenv VERILATOR_ROOT)/include
MODEL_FLAGS = -O2 -std=c++17 -Wall -Wextra $(MODEL_INCLUDES)

# Link line for another program built on the model's library
MODEL_INCLUDES = -Imodel -isystem $(MODEL_OBJ) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
MODEL_LINK = $(MODEL_BUILD)/liblasma_model.a $(MODEL_VERILATED) -lpthread

.PHONY: model-tools model-test model-library
all: model-tools

model-tools: $(BIN)/lasma_model $(BIN)/lasma_model_test $(MODEL_BUILD)/liblasma_model.a
model-test: $(BIN)/lasma_model_test
model-library: $(MODEL_BUILD)/liblasma_model.a

# Verilate the logic
# The RTL is read as it stands, so the model always carries the logic exactly.
$(MODEL_VERILATED) &: $(MODEL_RTL)
	@rm -rf $(MODEL_OBJ)
	@mkdir -p $(MODEL_OBJ)
	verilator --cc --build -O2 -Wno-fatal --top-module lasma_logic $(MODEL_RTL) -Mdir $(MODEL_OBJ) >$(MODEL_BUILD)/verilator.log 2>&1 \
	  || { cat $(MODEL_BUILD)/verilator.log >&2; exit 1; }

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

$(MODEL_BUILD)/mack.o: tools/mack/mack.cpp tools/mack/mack.hpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_LIBRARY_SOURCES))

$(MODEL_BUILD)/liblasma_model.a: $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BIN)/lasma_model: $(MODEL_BUILD)/main.o $(MODEL_OBJECTS) $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) -o $@ $^ -lpthread

$(BIN)/lasma_model_test: $(MODEL_BUILD)/model_test.o $(MODEL_OBJECTS) $(MODEL_BUILD)/mack.o $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) -o $@ $^ -lpthread
