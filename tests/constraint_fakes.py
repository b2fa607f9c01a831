from glean.measure.timing import Thresholds


class Planned:
    """A context whose decks are the probes themselves, so that a fake verdict can read their offsets."""

    thresholds = Thresholds()

    def __init__(self, *args):
        pass

    def deck(self, probe, title):
        return probe


def no_references(context, table, wanted):
    yield from ()


def finish(task):
    """Run a generator task to its end, answering every deck with an empty measurement."""
    measures = None
    while True:
        try:
            decks = task.send(measures)
        except StopIteration as stop:
            return stop.value
        measures = [{} for _ in decks]
