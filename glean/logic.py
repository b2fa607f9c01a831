from itertools import combinations, product

X = 2
VALUES = (0, 1, X)


class LogicError(Exception):
    pass


def invert(value: int) -> int:
    return X if value == X else 1 - value


def is_binary(values) -> bool:
    return all(value in (0, 1) for value in values)


def literal(name: str, value: int) -> str:
    if value not in (0, 1):
        raise LogicError(f"literal {name} has value {value}")
    return name if value else "!" + name


def condition_text(assignment: dict[str, int]) -> str:
    return "&".join(literal(name, value) for name, value in assignment.items())


def prime_implicants(width: int, onset: set[tuple[int, ...]], dontcare: set[tuple[int, ...]]):
    terms = {tuple(row) for row in onset | dontcare}
    primes = set()
    while terms:
        merged = set()
        used = set()
        ordered = sorted(terms, key=lambda term: tuple(-1 if value is None else value for value in term))
        for first, second in combinations(ordered, 2):
            differences = [index for index in range(width) if first[index] != second[index]]
            if len(differences) != 1:
                continue
            index = differences[0]
            if first[index] is None or second[index] is None:
                continue
            combined = list(first)
            combined[index] = None
            merged.add(tuple(combined))
            used.add(first)
            used.add(second)
        primes |= terms - used
        terms = merged
    return primes


def covers(term: tuple, row: tuple) -> bool:
    return all(value is None or value == bit for value, bit in zip(term, row))


def minimum_cover(primes, onset):
    primes = sorted(primes, key=lambda term: (sum(value is not None for value in term),
                                              tuple(-1 if value is None else value for value in term)))
    onset = sorted(onset)
    if not onset:
        return []
    for size in range(1, len(primes) + 1):
        best = None
        for choice in combinations(primes, size):
            if all(any(covers(term, row) for term in choice) for row in onset):
                cost = sum(sum(value is not None for value in term) for term in choice)
                if best is None or cost < best[0]:
                    best = (cost, choice)
        if best is not None:
            return list(best[1])
    raise LogicError("no cover found")


def minimise(variables: list[str], table: dict[tuple[int, ...], int]) -> list[dict[str, int]]:
    # rows missing from the table are don't-cares
    width = len(variables)
    onset = {row for row, value in table.items() if value == 1}
    offset = {row for row, value in table.items() if value == 0}
    if any(value not in (0, 1) for value in table.values()):
        raise LogicError("function has an undetermined value")
    if not onset:
        return []
    dontcare = set(product((0, 1), repeat=width)) - onset - offset
    primes = prime_implicants(width, onset, dontcare)
    cover = minimum_cover(primes, onset)
    return [{variables[index]: value for index, value in enumerate(term) if value is not None} for term in cover]


def sop_text(terms: list[dict[str, int]], order: list[str], rename=None) -> str:
    rename = rename or {}
    if not terms:
        return "0"
    if any(not term for term in terms):
        return "1"
    frequency = {name: sum(name in term for term in terms) for name in order}
    ranked = sorted(order, key=lambda name: (-frequency[name], order.index(name)))

    def word(name, value):
        if (name, value) in rename:
            return rename[(name, value)]
        return literal(name, value)

    def key(term):
        return [(ranked.index(name), 1 - term[name]) for name in ranked if name in term]

    texts = []
    for term in sorted(terms, key=key):
        words = [word(name, term[name]) for name in ranked if name in term]
        texts.append("*".join(words))
    if len(texts) == 1:
        return texts[0]
    return "+".join(f"({text})" if "*" in text else text for text in texts)


def function_text(variables: list[str], table: dict[tuple[int, ...], int], rename=None) -> str:
    return sop_text(minimise(variables, table), variables, rename)


def negative_literals(terms: list[dict[str, int]]) -> int:
    return sum(1 for term in terms for value in term.values() if value == 0)
