"""Liberty characterisation: cells, header, decks, measurement and the writer."""
