# LASMA build and benches
CORNER ?= tt
TEMP ?=
BUILD := build
BIN := $(BUILD)/bin
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra

.PHONY: all test
all:

include $(wildcard mk/*.mk)
