import itertools


def cover(variables, ones, dont_care=()):
    """A short sum of products (Liberty syntax) true on ones, false off ones and don't-cares."""
    if not ones:
        raise ValueError("an empty condition has no expression")
    ones = {"".join(map(str, term)) for term in ones}
    terms = ones | {"".join(map(str, term)) for term in dont_care}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            differ = [at for at, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                merged.add(first[:differ[0]] + "-" + first[differ[0] + 1:])
                used.update((first, second))
        primes |= terms - used
        terms = merged
    left, chosen = set(ones), []
    while left:
        best = max(sorted(primes), key=lambda prime: (sum(covers(prime, term) for term in left), prime.count("-")))
        chosen.append(best)
        left = {term for term in left if not covers(best, term)}
    products = []
    for prime in chosen:
        literals = [name if value == "1" else f"!{name}" for name, value in zip(variables, prime) if value != "-"]
        products.append("&".join(literals) if literals else "1")
    if "1" in products:
        return "1"
    return "|".join(f"({product})" if "&" in product and len(products) > 1 else product for product in products)


def covers(prime, term):
    return all(value == "-" or value == bit for value, bit in zip(prime, term))
