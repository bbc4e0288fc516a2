# ---------------------------------------------------------------------------
# model_fit.py    behavioural model parameters from block runs
# ---------------------------------------------------------------------------
import math

BANDS     = (28, 39)
BEAMS     = ("a", "b")
CELLS     = ("i", "q")
FULL      = 15.0
MAGIC     = "halquad_model_parameters"
VERSION   = 2


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Weight law
# ---------------------------------------------------------------------------
# A cell's transimpedance against its code, from its input pair's collector
# current to the beam output: a linear part, the even bend of the sign
# switch and the odd bend of the DAC and the quad. A constant term is left
# out, because the I and Q currents are always near quadrature and the two
# cells' constants could not be told apart.

def law_terms(code):
    x = code / FULL
    return [x, x * abs(x), x ** 3]


LAW_TERMS = len(law_terms(0))


def weight(coefficients, code):
    return sum(c * t for c, t in zip(coefficients, law_terms(code)))


# ---------------------------------------------------------------------------
# Complex least squares
# ---------------------------------------------------------------------------

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a square complex system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular fit: the points do not determine every parameter")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0j] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(design, observed):
    """Complex coefficients of least squared residual; design rows times them give observed."""
    count = len(design[0])
    if len(design) < count:
        raise FitError(f"{len(design)} equations for {count} unknowns")
    normal = [[sum(row[j].conjugate() * row[k] for row in design) for k in range(count)]
              for j in range(count)]
    right = [sum(row[j].conjugate() * value for row, value in zip(design, observed))
             for j in range(count)]
    return solve(normal, right)


def relative_residual(design, observed, coefficients):
    """Largest |fitted - observed| over the largest |observed|."""
    scale = max(abs(value) for value in observed)
    if scale == 0.0:
        raise FitError("every observed value is zero")
    worst = max(abs(sum(a * c for a, c in zip(row, coefficients)) - value)
                for row, value in zip(design, observed))
    return worst / scale


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit(points):
    """Parameters from fit points.

    points: list of (codes, signals), codes = (a_i, a_q, b_i, b_q) and
    signals[band] a dict of complex values vin, vbuf, iai, iaq, ibi, ibq,
    outa, outb. The first point must have every code at zero.
    """
    if not points or any(points[0][0]):
        raise FitError("the first fit point must have every code at zero")
    parameters = {"residual": {}}
    for band in BANDS:
        idle = points[0][1][band]
        buffer_gain = idle["vbuf"] / idle["vin"]
        parameters[("gbuf", band)] = buffer_gain

        # bare filter and input pairs, every quad at code 0
        for beam in BEAMS:
            for cell in CELLS:
                parameters[("h0", band, beam, cell)] = idle[f"i{beam}{cell}"] / idle["vbuf"]

        # filter load: own and other beam's code magnitude at the same tap,
        # and the square of the own code, since the quad's pull on its pair's
        # Cbc bends with code
        for number, cell in enumerate(CELLS):
            design, observed = [], []
            for codes, signals in points[1:]:
                values = signals[band]
                for beam, own, other in (("a", codes[number], codes[2 + number]),
                                         ("b", codes[2 + number], codes[number])):
                    bare = parameters[("h0", band, beam, cell)]
                    design.append([complex(abs(own) / FULL), complex(abs(other) / FULL),
                                   complex((own / FULL) ** 2)])
                    observed.append(values[f"i{beam}{cell}"] / values["vbuf"] / bare - 1.0)
            own_term, other_term, square_term = least_squares(design, observed)
            parameters[("own", band, cell)] = own_term
            parameters[("other", band, cell)] = other_term
            parameters[("own2", band, cell)] = square_term

        # cell weight laws, pooled over both beams
        design, observed = [], []
        for codes, signals in points:
            values = signals[band]
            for beam, (code_i, code_q) in (("a", codes[0:2]), ("b", codes[2:4])):
                row = ([values[f"i{beam}i"] * term for term in law_terms(code_i)]
                       + [values[f"i{beam}q"] * term for term in law_terms(code_q)])
                design.append(row)
                observed.append(values[f"out{beam}"])
        coefficients = least_squares(design, observed)
        parameters[("w", band, "i")] = coefficients[:LAW_TERMS]
        parameters[("w", band, "q")] = coefficients[LAW_TERMS:]
        parameters["residual"][band] = relative_residual(design, observed, coefficients)
    return parameters


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
# One line a value: a name and two numbers (real and imaginary part, or I
# and Q code). The model reads the lines in exactly this order.

def parameter_lines(parameters, tables):
    lines = [f"{MAGIC} {VERSION} 0"]
    for band in BANDS:
        lines.append(f"band {band} 0")
        values = [("gbuf", parameters[("gbuf", band)])]
        values += [(f"h0_{beam}_{cell}", parameters[("h0", band, beam, cell)])
                   for beam in BEAMS for cell in CELLS]
        values += [(f"own_{cell}", parameters[("own", band, cell)]) for cell in CELLS]
        values += [(f"other_{cell}", parameters[("other", band, cell)]) for cell in CELLS]
        values += [(f"own2_{cell}", parameters[("own2", band, cell)]) for cell in CELLS]
        values += [(f"w_{cell}_{term}", parameters[("w", band, cell)][term])
                   for cell in CELLS for term in range(LAW_TERMS)]
        lines += [f"{name} {value.real:.9e} {value.imag:.9e}" for name, value in values]
    for band in BANDS:
        pairs = tables[band]
        if len(pairs) != 32:
            raise FitError(f"table {band} has {len(pairs)} states")
        lines += [f"code_{band} {i_code} {q_code}" for i_code, q_code in pairs]
    lines.append("end 0 0")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Reference arithmetic
# ---------------------------------------------------------------------------
# The same equations as the model, for the tests and the bench's own check
# of the model's output.

def beam_gain(parameters, tables, band, beam, state, other_state):
    """Complex gain of beam at state while the other beam sits at other_state."""
    own_codes = tables[band][state]
    other_codes = tables[band][other_state]
    total = 0j
    for number, cell in enumerate(CELLS):
        load = (1.0 + parameters[("own", band, cell)] * abs(own_codes[number]) / FULL
                + parameters[("other", band, cell)] * abs(other_codes[number]) / FULL
                + parameters[("own2", band, cell)] * (own_codes[number] / FULL) ** 2)
        transfer = parameters[("gbuf", band)] * parameters[("h0", band, beam, cell)] * load
        total += transfer * weight(parameters[("w", band, cell)], own_codes[number])
    return total


def degrees(value):
    return math.degrees(math.atan2(value.imag, value.real))
