# Edge counter over the div_clk period at the slow corner

The first routed trim logic missed setup by 0.125 ns at the slow Liberty corner (1.08 V, 125 C) in the div_clk domain, timed at 2.0 ns. The edge counter was one 13-bit incrementer, and with the reload of 1 at the window's first edge and the hold while the window is closed it made ten gates after its register, which arrived at 2.17 ns against the 2.04 ns required. The flow's repair sizes, buffers and clones gates, and could not shorten it.

The counter is now three sections of 4, 4 and 5 bits. The lowest section counts every edge of the window, and each section above takes a registered carry from the one below, so a carry reaches the top section two edges late. The count is read through the handshake only after the acknowledge has crossed into the reference domain, tens of div_clk edges after the window closed, so the delay never shows. The logic bench's exact counts (3840 and 3841 counts a window, and the tie at 3846 and 3834) still pass, and the routed logic has 0.612 ns of setup slack at the slow corner (flow/README.md).
