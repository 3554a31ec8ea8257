NAME := measure
TOOL := ashvel_measure
TESTS := measure_tests
HEADERS := include/ashvel
include ../mk/tool.mk
