# mack sizing tool
MACK_DIR := tools/mack
MACK_LIBRARY := $(MACK_DIR)/mack.cpp $(MACK_DIR)/mack.hpp

.PHONY: mack mack_test banks
all: mack

mack: $(BIN)/mack
mack_test: $(BIN)/mack_test

$(BIN)/mack: $(MACK_DIR)/main.cpp $(MACK_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(MACK_DIR)/main.cpp $(MACK_DIR)/mack.cpp

$(BIN)/mack_test: $(MACK_DIR)/mack_test.cpp $(MACK_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(MACK_DIR)/mack_test.cpp $(MACK_DIR)/mack.cpp

# Regenerate bank file
banks: $(BIN)/mack
	$(BIN)/mack size --config $(MACK_DIR)/lasma_dco.cfg --out spice/lasma_dco_banks.inc
