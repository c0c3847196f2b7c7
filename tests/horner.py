from merta.threshold import ThresholdFunction, truth_table


def fibonacci(count):
    weights = [1, 1]
    while len(weights) < count:
        weights.append(weights[-1] + weights[-2])
    return weights[:count]


def horner_first(n):
    names = tuple(f"x{j}" for j in range(1, n + 1))

    def value(x, m):
        if m == 0:
            return 1
        if m == 1:
            return x["x1"]
        return x[f"x{m}"] or (x[f"x{m - 1}"] and value(x, m - 2))

    return names, truth_table(names, lambda x: value(x, n))


def horner_threshold_function(n):
    # w_n = T = F(n) from the recurrence with w_1 = w_2 = 1, as in Y_8 to Y_13 of section 4.2 of "CMOS
    # Implementation of an Artificial Neuron Training on Logical Threshold Functions";
    # the printed closed form with exponent n + 1 is one index off from those lists
    weights = fibonacci(n)
    return ThresholdFunction(tuple(f"x{j}" for j in range(1, n + 1)), tuple(weights), weights[-1])
