"""Ground floor of the Python benches: corner, kit, decks, codes and the link stanza."""
