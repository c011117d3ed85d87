violation type: Metal Spacing
	srcs: net:above\[13\] net:net20
	bbox = (82.0250, 46.8350) - (82.1650, 46.8750) on Layer li1
violation type: Metal Spacing
	srcs: inst:above\[11\]$_DFFE_PN0P_ net:clknet_4_2_0_clk
	bbox = (69.4600, 28.3050) - (69.6050, 28.3450) on Layer li1
violation type: Metal Spacing
	srcs: inst:above\[11\]$_DFFE_PN0P_ net:clknet_4_2_0_clk
	bbox = (69.6050, 28.4750) - (69.7750, 28.6250) on Layer li1
