"""Endpoint gain and offset fit of converter codes."""

import math


def endpoint_errors(inputs, codes):
    """Each code's distance in LSB from the straight line through the first and last points, taken in input order."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise ValueError("an endpoint fit needs three or more inputs, each with its code")
    if not all(math.isfinite(value) for value in (*inputs, *codes)):
        raise ValueError("an input or code is not a finite number")

    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    first, last = order[0], order[-1]
    if inputs[first] == inputs[last]:
        raise ValueError("the endpoints have the same input")
    gain = (codes[last] - codes[first]) / (inputs[last] - inputs[first])
    if gain == 0:
        raise ValueError("the endpoint codes are equal, so the converter has no gain")
    return [code - (codes[first] + gain * (value - inputs[first])) for value, code in zip(inputs, codes)]


def worst(errors):
    """The largest error by magnitude."""
    if not errors:
        raise ValueError("no errors to judge")
    return max(abs(error) for error in errors)
