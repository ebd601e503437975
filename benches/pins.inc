* reference and bias pin sources
vreference reference_clean 0 1.2
rreference reference_clean vref 1k
ibias_source 0 ibias 2u
rbias_source ibias 0 100meg
cbias_source ibias 0 1p
