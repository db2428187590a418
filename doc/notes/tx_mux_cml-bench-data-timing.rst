====================================
tx_mux_cml: testbench data timing
====================================

With inverters sized as the new serialiser outputs (3 um nmos into the 40 um
switches), the data of the first testbench reached the switches at the clock
crossing that selects them at the slow corner, and the edge read 115 ps. The
data sources now change 100 ps after the deselecting clock edge, so that the
inputs settle in the middle of the deselected half period at every corner,
as they do in the serial path.
