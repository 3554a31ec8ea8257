NAME := model
TOOL := ashvel_model
TESTS := model_tests
HEADERS := include/ashvel_model
include ../mk/tool.mk
