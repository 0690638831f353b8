# Bench decks
from ..spice.deck import render
from ..spice.session import Session, SessionBench


class Bench(SessionBench):
    """A deck template filled for one cell at one corner, and the session that runs it."""

    def open_deck(self, template, cell, corner, models, workdir, cache, values, context):
        common = {
            "cell": cell.name,
            "corner": corner.name,
            "models": models,
            "process": corner.process,
            "netlist": cell.netlist.resolve(),
            "temp": corner.temp,
            "vdd": corner.vdd,
        }
        deck = render(template, {**common, **values}, {"cell": cell.name, **context, "corner": corner.name})
        self.session = Session(deck, workdir, cache)
