# LASMA build and benches
CORNER ?= tt
TEMP ?=
BUILD := build
BIN := $(BUILD)/bin
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra

.PHONY: all test
all:

# TEMP is a bench's temperature. make exports a command-line variable to every recipe, and iverilog reads TEMP as
# its temporary folder, so keep it from the recipes.
unexport TEMP

include $(wildcard mk/*.mk)
