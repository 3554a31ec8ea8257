// The model's tests count cases with the measurement tool's listener and summary line
#define TALLY_LABEL "model"
#include "../../measure/tests/main.cpp"
