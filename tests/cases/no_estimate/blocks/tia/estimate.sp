* no layout estimate, for stand-in cells that have no inner nodes
