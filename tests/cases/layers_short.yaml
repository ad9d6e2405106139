layers:
  Metal1drawing:
    layer: [8, 0]
  Metal1pin:
    layer: [8, 2]
