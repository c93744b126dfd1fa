# Measurement program
.PHONY: meas meas-cases

MEAS_SOURCES := $(wildcard tools/meas/*.cpp)
MEAS_HEADERS := $(wildcard tools/meas/*.hpp)

meas: $(BIN)/lasma_meas

$(BIN)/lasma_meas: $(MEAS_SOURCES) $(MEAS_HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(MEAS_SOURCES)

# Test case generator
meas-cases: $(BUILD)/meas/generate_cases

$(BUILD)/meas/generate_cases: tests/cases/meas/generate_cases.cpp
	@mkdir -p $(BUILD)/meas
	$(CXX) $(CXXFLAGS) -o $@ $<
