violation type: Metal Spacing
	srcs: net:a net:b
bbox = (1, 2) - (3, 4) on Layer li1
