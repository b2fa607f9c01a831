from glean.logic import X, is_binary
from glean.recognition.switch import RecognitionError

LEVEL = {"rise": 1, "fall": 0}
OPPOSITE = {"rise": "fall", "fall": "rise"}

# constrained edges that each constraint is measured for
FIRST_PIN = {"setup": "constrained", "recovery": "constrained", "non_seq_setup": "constrained",
             "hold": "related", "removal": "related", "non_seq_hold": "related"}


def kind_of(timing_type):
    """The constraint kind and the related edge of a timing_type, such as ('setup', 'rise')."""
    if timing_type == "min_pulse_width":
        return "min_pulse_width", None
    stem, _, edge = timing_type.rpartition("_")
    if stem not in FIRST_PIN or edge not in ("rising", "falling"):
        raise RecognitionError(f"unknown constraint timing_type {timing_type}")
    return stem, "rise" if edge == "rising" else "fall"


def constrained_edges(constraint, controls):
    """Edges of the constrained pin: the release of a clear or preset, its active edge for a pulse."""
    kind, _ = kind_of(constraint["timing_type"])
    pin = constraint["pin"]
    active = {control.pin: control.level for control in controls}
    if pin in active:
        if kind == "min_pulse_width":
            return ["rise" if active[pin] == 1 else "fall"]
        return ["rise" if active[pin] == 0 else "fall"]
    return ["rise", "fall"]


def edges_of(constraint, constrained_edge):
    """The two edges of an experiment, in their order at a long offset."""
    kind, related_edge = kind_of(constraint["timing_type"])
    pin, related = constraint["pin"], constraint["related_pin"]
    if kind == "min_pulse_width":
        return (pin, constrained_edge), (pin, OPPOSITE[constrained_edge])
    if FIRST_PIN[kind] == "constrained":
        return (pin, constrained_edge), (related, related_edge)
    return (related, related_edge), (pin, constrained_edge)


def apply(model, vector, state, pin, edge):
    position = model.inputs.index(pin)
    if vector[position] == LEVEL[edge]:
        return None
    changed = vector[:position] + (LEVEL[edge],) + vector[position + 1:]
    state, values = model.settle(changed, state)
    return changed, state, model.outputs_of(values)


def experiments(model, reach, constraint, controls):
    """Every reachable start state in which the order of the two edges decides the outputs.

    A pulse is kept where it moves an output. Each entry holds the pin-only sequence to its start state
    and the outputs before, between and after the two edges.
    """
    found = {}
    for constrained_edge in constrained_edges(constraint, controls):
        (first_pin, first_edge), (second_pin, second_edge) = edges_of(constraint, constrained_edge)
        for key in reach.settled():
            vector, state = key
            start = model.outputs_of(model.evaluate(vector, state))
            step = apply(model, vector, state, first_pin, first_edge)
            if step is None:
                continue
            middle_vector, middle_state, middle = step
            step = apply(model, middle_vector, middle_state, second_pin, second_edge)
            if step is None:
                continue
            _, _, final = step
            if not (is_binary(start) and is_binary(middle) and is_binary(final)):
                raise RecognitionError(
                    f"outputs undetermined in the {constraint['timing_type']} experiment of {constraint['pin']}"
                    f" from {dict(zip(model.inputs, vector))}"
                )
            if first_pin == second_pin:
                if start == middle == final:
                    continue
            else:
                swapped = apply(model, vector, state, second_pin, second_edge)
                swapped = apply(model, swapped[0], swapped[1], first_pin, first_edge)
                if X in swapped[2]:
                    raise RecognitionError(f"outputs undetermined with the edges of {constraint['pin']} swapped")
                if swapped[2] == final:
                    continue
            side = {pin: level for pin, level in zip(model.inputs, vector) if pin not in (first_pin, second_pin)}
            outputs = {name: [a, b, c] for name, a, b, c in zip(model.outputs, start, middle, final)}
            signature = (constrained_edge, tuple(sorted(side.items())), tuple(start), tuple(middle), tuple(final))
            if signature in found:
                continue
            found[signature] = {
                "constrained_edge": constrained_edge,
                "first": [first_pin, first_edge],
                "second": [second_pin, second_edge],
                "side": side,
                "outputs": outputs,
                "sequence": [dict(zip(model.inputs, item)) for item in reach.sequence(key)],
            }
    return [found[signature] for signature in sorted(found)]


def with_experiments(model, reach, listed, controls):
    result = []
    for constraint in listed:
        entries = experiments(model, reach, constraint, controls)
        if not entries:
            raise RecognitionError(
                f"no reachable state shows the {constraint['timing_type']} of {constraint['pin']}"
                f" against {constraint['related_pin']}"
            )
        result.append({**constraint, "vectors": entries})
    return result
