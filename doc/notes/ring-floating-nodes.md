# ring: nodes floated near mid-rail in power-down

With VBN low and VBP high in power-down, every starving device is off, so the ring nodes floated near mid-rail and the node buffers drew crossover current (bench ring, tt).

Fix: EN-gated bypass switches across every starving device hold the nodes at 0101 on the rails whenever EN is low, which also gives the start its defined state.
