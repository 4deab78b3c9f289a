/* model.plateaus() in C, operation for operation, so that its pieces are the numpy version's to
   the bit. numpy's interp() is reproduced with its own special cases, and the build turns off
   fused multiply-add, which would round differently. */

#include <math.h>
#include <stdint.h>
#include <stdlib.h>

typedef struct {
    const double *knots;
    const double *values;
    double *slopes;
    double *signed_slopes;   /* sense times the slopes and the values: negation rounds exactly */
    double *signed_values;
    int fast;                /* every slope is finite */
    long size;
    double sense;
    int flat;
    long guess;
    double first, spacing;   /* the first inner knot and the mean spacing of the inner knots */
    double per_spacing;
} swing_t;

typedef struct {
    double b0, a1, a2, c1, c2;
    double comparator_offset;
    double gain;            /* 1 + Int1's gain error */
    double offset;
    double dac_main;        /* 1 - e */
    double dac_echo;        /* e */
    double q;
    double load1, hold1, load2, hold2;
    double sources;         /* Vr at the sources */
    int impedance;          /* nonzero: the mean reference current drops Vr */
    double drop_scale;
    double drop_gain;
    double vref_design;
    int chop;
    int levels;
    double level[2];
    const double *knots1, *values1;
    long size1;
    double sense1;
    int flat1;
    const double *knots2, *values2;
    long size2;
    double sense2;
    int flat2;
} loop_params_t;

typedef struct {
    double a, b, v1a, v2a, v1b, v2b;
    int64_t code;
    int64_t previous;
    int64_t bit;
} piece_t;

typedef struct {
    double *edges;
    int64_t *codes;
    long size;
    double swing1, swing2;
    long exact, interpolated, fallbacks;
    long failed_step;
} plateaus_result_t;

typedef struct {
    loop_params_t p;
    swing_t int1, int2;
    long count;
} loop_t;

#define SAME_CUT 1e-12
#define FALL 1e-9

static inline double interp(const swing_t *s, double x, long *guess)
{
    const double *dx = s->knots, *dy = s->values;
    long n = s->size, j = *guess;
    double result;

    if (isnan(x))
        return x;
    if (!(dx[j] <= x && x < dx[j + 1])) {
        long low = 0, high = n - 1;
        if (x < dx[0])
            return dy[0];
        if (x >= dx[n - 1])
            return dy[n - 1];

        /* a swept table has evenly spaced knots inside its two far end points, so the knot is
           guessed from the spacing and only a miss is searched for */
        if (s->spacing > 0 && x >= dx[1] && x < dx[n - 2]) {
            j = 1 + (long)((x - s->first) / s->spacing);
            j = j < 1 ? 1 : (j > n - 3 ? n - 3 : j);
            if (x < dx[j] && dx[j - 1] <= x)
                j--;
            else if (x >= dx[j + 1] && x < dx[j + 2])
                j++;
            if (dx[j] <= x && x < dx[j + 1]) {
                low = j;
                high = j + 1;
            }
        }
        while (high - low > 1) {
            long middle = (low + high) / 2;
            if (dx[middle] <= x)
                low = middle;
            else
                high = middle;
        }
        j = low;
        *guess = j;
    }
    if (dx[j] == x)
        return dy[j];
    result = s->slopes[j] * (x - dx[j]) + dy[j];
    if (isnan(result)) {
        result = s->slopes[j] * (x - dx[j + 1]) + dy[j + 1];
        if (isnan(result) && dy[j] == dy[j + 1])
            result = dy[j];
    }
    return result;
}

/* the segment that holds x if the inner knots are evenly spaced, for a first guess */
static inline long estimate(const swing_t *s, double x)
{
    double position = (x - s->first) * s->per_spacing;
    long j;

    if (!(position >= 0))
        return 0;
    j = 1 + (long)position;
    return j > s->size - 2 ? s->size - 2 : j;
}

/* s(v) with a guessed segment: the numpy arithmetic whenever v lies inside it, else interp() */
static inline double lookup(const swing_t *s, double x, long *guess)
{
    const double *dx = s->knots;
    long j = *guess;

    if (s->fast && dx[j] < x && x < dx[j + 1])
        return s->signed_slopes[j] * (x - dx[j]) + s->signed_values[j];
    return s->sense * interp(s, x, guess);
}

static inline double swing(swing_t *s, double v)
{
    return lookup(s, v, &s->guess);
}

static double settle(double target, swing_t *s, double load)
{
    double value;
    int k;

    if (s->flat)
        return target;
    value = target - load * swing(s, target);
    for (k = 0; k < 4; k++)
        value = target - load * swing(s, value);
    return value;
}

static double integrate(double state, double charge, swing_t *s, double load, double hold)
{
    if (s->flat)
        return state + charge;
    return settle(state + hold * swing(s, state) + charge, s, load);
}

/* integrate() on many independent states at once: each settling is a chain of dependent
   look-ups, and running the chains side by side lets the processor overlap them */
#define LANES 32

static void integrate_lanes(swing_t *s, double load, double hold, int lanes, const double *state,
                            const double *charge, double *out)
{
    const double *knots = s->knots, *slopes = s->signed_slopes, *values = s->signed_values;
    double target[LANES], low[LANES], high[LANES], slope[LANES], value[LANES];
    double last = (double)(s->size - 2), first = s->first, per_spacing = s->per_spacing;
    int inside[LANES];
    int l, k;

    if (s->flat) {
        for (l = 0; l < lanes; l++)
            out[l] = state[l] + charge[l];
        return;
    }

    /* every look-up is taken on the segment that the knots' spacing points to, and a lane whose
       point lies outside it (or on a knot) is integrated again one exact look-up at a time */
    for (l = 0; l < lanes; l++) {
        double position = 1 + (state[l] - first) * per_spacing;
        long j;
        position = position > 0 ? position : 0;
        position = position < last ? position : last;
        j = (long)position;
        inside[l] = s->fast & (knots[j] < state[l]) & (state[l] < knots[j + 1]);
        target[l] = state[l] + hold * (slopes[j] * (state[l] - knots[j]) + values[j]) + charge[l];
    }
    for (l = 0; l < lanes; l++) {
        double position = 1 + (target[l] - first) * per_spacing;
        long j;
        position = position > 0 ? position : 0;
        position = position < last ? position : last;
        j = (long)position;
        low[l] = knots[j];
        high[l] = knots[j + 1];
        slope[l] = slopes[j];
        value[l] = values[j];
    }
    for (l = 0; l < lanes; l++)
        out[l] = target[l];
    for (k = 0; k < 5; k++)
        for (l = 0; l < lanes; l++) {
            double v = out[l];
            inside[l] &= (low[l] < v) & (v < high[l]);
            out[l] = target[l] - load * (slope[l] * (v - low[l]) + value[l]);
        }
    for (l = 0; l < lanes; l++)
        if (!inside[l])
            out[l] = integrate(state[l], charge[l], s, load, hold);
}

static double vref(const loop_t *loop, double u)
{
    const loop_params_t *p = &loop->p;
    double x;

    if (!p->impedance)
        return p->sources;
    x = u / p->vref_design;
    return p->sources - (p->drop_scale * (1 - x * x) - p->drop_gain);
}

static double seen(const loop_t *loop, double u)
{
    return loop->p.chop ? -u : u;
}

static double loop_y(const loop_t *loop, double seen_input, double v1, double v2)
{
    const loop_params_t *p = &loop->p;
    return p->b0 * seen_input + p->a1 * v1 + p->a2 * v2 + p->comparator_offset;
}

static int64_t decide(const loop_t *loop, double y)
{
    const loop_params_t *p = &loop->p;

    if (p->levels == 1)
        return y >= 0 ? 1 : -1;
    return y >= p->level[1] ? 1 : (y < p->level[0] ? -1 : 0);
}

/* input u as Loop.advance() takes it: the seen input is seen(u) */
static void advance(loop_t *loop, double u, double *v1, double *v2, int64_t bit, int64_t previous, double reference)
{
    const loop_params_t *p = &loop->p;
    double dac = p->dac_main * (double)bit + p->dac_echo * (double)previous;
    double charge1 = p->c1 * (p->gain * seen(loop, u) + p->offset - dac * reference * p->q);
    double next1 = integrate(*v1, charge1, &loop->int1, p->load1, p->hold1);
    double next2 = integrate(*v2, p->c2 * *v1, &loop->int2, p->load2, p->hold2);

    *v1 = next1;
    *v2 = next2;
}

typedef struct {
    double swing1, swing2;
    int nan_seen;
} reach_t;

/* advance() of both ends of pieces[0 .. count - 1], each with its own bit and previous bit */
static void advance_pieces(loop_t *loop, piece_t *pieces, int count, reach_t *reach)
{
    const loop_params_t *p = &loop->p;
    double v1[LANES], v2[LANES], charge1[LANES], charge2[LANES], next1[LANES], next2[LANES];
    int i, lanes = 2 * count;

    for (i = 0; i < count; i++) {
        piece_t *piece = &pieces[i];
        double dac = p->dac_main * (double)piece->bit + p->dac_echo * (double)piece->previous;
        v1[2 * i] = piece->v1a;
        v1[2 * i + 1] = piece->v1b;
        v2[2 * i] = piece->v2a;
        v2[2 * i + 1] = piece->v2b;
        /* the ends are seen inputs, and seen(seen(x)) is x exactly */
        if (p->impedance) {
            charge1[2 * i] = p->c1 * (p->gain * piece->a + p->offset - dac * vref(loop, seen(loop, piece->a)) * p->q);
            charge1[2 * i + 1] = p->c1 * (p->gain * piece->b + p->offset - dac * vref(loop, seen(loop, piece->b)) * p->q);
        } else {
            charge1[2 * i] = p->c1 * (p->gain * piece->a + p->offset - dac * p->sources * p->q);
            charge1[2 * i + 1] = p->c1 * (p->gain * piece->b + p->offset - dac * p->sources * p->q);
        }
        charge2[2 * i] = p->c2 * piece->v1a;
        charge2[2 * i + 1] = p->c2 * piece->v1b;
    }
    integrate_lanes(&loop->int1, p->load1, p->hold1, lanes, v1, charge1, next1);
    integrate_lanes(&loop->int2, p->load2, p->hold2, lanes, v2, charge2, next2);
    for (i = 0; i < count; i++) {
        piece_t *piece = &pieces[i];
        piece->v1a = next1[2 * i];
        piece->v1b = next1[2 * i + 1];
        piece->v2a = next2[2 * i];
        piece->v2b = next2[2 * i + 1];
        piece->previous = piece->bit;
        if (isnan(piece->v1a) || isnan(piece->v1b) || isnan(piece->v2a) || isnan(piece->v2b))
            reach->nan_seen = 1;
        if (fabs(piece->v1a) > reach->swing1) reach->swing1 = fabs(piece->v1a);
        if (fabs(piece->v1b) > reach->swing1) reach->swing1 = fabs(piece->v1b);
        if (fabs(piece->v2a) > reach->swing2) reach->swing2 = fabs(piece->v2a);
        if (fabs(piece->v2b) > reach->swing2) reach->swing2 = fabs(piece->v2b);
    }
}

static void start(loop_t *loop, double *v1, double *v2)
{
    *v1 = 0.0;
    *v2 = settle(0.0, &loop->int2, loop->p.hold2);
}

/* Loop.run() for one seen input */
static void free_run(loop_t *loop, double found, long steps, double *v1, double *v2, int64_t *code)
{
    double u = seen(loop, found);
    double reference = vref(loop, u);
    double seen_input = seen(loop, u);
    int64_t previous = -1;
    long n;

    start(loop, v1, v2);
    *code = 0;
    for (n = 0; n < steps; n++) {
        int64_t bit = decide(loop, loop_y(loop, seen_input, *v1, *v2));
        *code += (loop->count - 1 - n) * bit;
        advance(loop, u, v1, v2, bit, previous, reference);
        previous = bit;
    }
}

static double clip(double x, double low, double high)
{
    x = x < low ? low : x;
    return x > high ? high : x;
}

typedef struct {
    long exact, interpolated, fallbacks;
} tally_t;

/* model._roots() for one piece */
static void root(loop_t *loop, long n, double target, const piece_t *piece, double ya, double yb,
                 double exact_width, int refinements, double *at, double *v1r, double *v2r, tally_t *tally)
{
    double fraction = clip((ya - target) / (ya - yb), 0.0, 1.0);
    double low, high, y_low, y_high, guess, found = 0, v1 = 0, v2 = 0;
    int64_t part = 0;
    int r;

    *at = clip(piece->a + fraction * (piece->b - piece->a), piece->a, piece->b);
    *v1r = piece->v1a + fraction * (piece->v1b - piece->v1a);
    *v2r = piece->v2a + fraction * (piece->v2b - piece->v2a);
    if (!(n > 0 && piece->b - piece->a > exact_width)) {
        tally->interpolated++;
        return;
    }

    low = piece->a;
    high = piece->b;
    y_low = ya - target;
    y_high = yb - target;
    guess = *at;
    for (r = 0; r < refinements; r++) {
        double y;
        found = guess;
        free_run(loop, found, n, &v1, &v2, &part);
        y = loop_y(loop, found, v1, v2) - target;
        if (y < 0) {
            low = found;
            y_low = y;
        } else {
            high = found;
            y_high = y;
        }
        guess = low + (high - low) * y_low / (y_low - y_high);
    }
    if (part == piece->code) {
        *at = found;
        *v1r = v1;
        *v2r = v2;
        tally->exact++;
    } else {
        tally->interpolated++;
        tally->fallbacks++;
    }
}

static int grow(piece_t **pieces, long *capacity, long needed)
{
    piece_t *larger;
    long size = *capacity;

    if (needed <= size)
        return 0;
    while (size < needed)
        size = size + size / 2 + 16;
    larger = realloc(*pieces, size * sizeof(piece_t));
    if (!larger)
        return -1;
    *pieces = larger;
    *capacity = size;
    return 0;
}

static int make_swing(swing_t *s, const double *knots, const double *values, long size, double sense, int flat)
{
    long i;

    s->knots = knots;
    s->values = values;
    s->size = size;
    s->sense = sense;
    s->flat = flat;
    s->guess = 0;
    s->slopes = malloc((size > 1 ? size - 1 : 1) * sizeof(double));
    s->signed_slopes = malloc((size > 1 ? size - 1 : 1) * sizeof(double));
    s->signed_values = malloc((size > 1 ? size - 1 : 1) * sizeof(double));
    if (!s->slopes || !s->signed_slopes || !s->signed_values || size < 2)
        return -1;
    s->fast = 1;
    for (i = 0; i < size - 1; i++) {
        s->slopes[i] = (values[i + 1] - values[i]) / (knots[i + 1] - knots[i]);
        s->signed_slopes[i] = sense * s->slopes[i];
        s->signed_values[i] = sense * values[i];
        if (!isfinite(s->slopes[i]) || !isfinite(values[i]))
            s->fast = 0;
    }
    s->first = knots[1];
    s->spacing = size > 4 ? (knots[size - 2] - knots[1]) / (size - 3) : 0;
    s->per_spacing = s->spacing > 0 ? 1 / s->spacing : 0;
    return 0;
}

typedef struct {
    piece_t *items;
    long size, capacity;
} list_t;

typedef struct {
    loop_t *loop;
    long count;
    double exact_width;
    int refinements;
    reach_t reach;
    tally_t tally;
    long failed_step;
} search_t;

/* one step n of every piece of from into to; 0, -1 when y falls, -2 without memory */
static int step(search_t *search, const list_t *from, list_t *to, long n)
{
    loop_t *loop = search->loop;
    const loop_params_t *params = &loop->p;
    long count = search->count, used = 0, advanced = 0, i;
    piece_t split[4], level[4];

    for (i = 0; i < from->size; i++) {
        long pending = 1, l, m;
        const piece_t *whole = &from->items[i];
        double ya = loop_y(loop, whole->a, whole->v1a, whole->v2a);
        double yb = loop_y(loop, whole->b, whole->v1b, whole->v2b);
        int cut = 0;

        for (l = 0; l < params->levels; l++)
            cut |= (ya >= params->level[l]) != (yb >= params->level[l]);
        if (!cut) {
            /* nearly every piece, late in the run */
            piece_t *piece;
            if (ya > yb + FALL && whole->b - whole->a > SAME_CUT) {
                search->failed_step = n;
                return -1;
            }
            if (used >= to->capacity && grow(&to->items, &to->capacity, used + 1))
                return -2;
            piece = &to->items[used++];
            *piece = *whole;
            piece->bit = decide(loop, (ya + yb) / 2);
            piece->code += (count - 1 - n) * piece->bit;
            if (used - advanced >= LANES / 2) {
                advance_pieces(loop, to->items + advanced, LANES / 2, &search->reach);
                advanced += LANES / 2;
            }
            continue;
        }

        /* cut at each level in turn, as the numpy version cuts every piece at one level first */
        split[0] = *whole;
        for (l = 0; l < params->levels; l++) {
            double target = params->level[l];
            long made = 0;
            for (m = 0; m < pending; m++) {
                piece_t *piece = &split[m];
                double ya = loop_y(loop, piece->a, piece->v1a, piece->v2a);
                double yb = loop_y(loop, piece->b, piece->v1b, piece->v2b);
                double at, v1r, v2r;
                if ((ya >= target) == (yb >= target)) {
                    level[made++] = *piece;
                    continue;
                }
                if (ya > yb && piece->b - piece->a > SAME_CUT) {
                    search->failed_step = n;
                    return -1;
                }
                root(loop, n, target, piece, ya, yb, search->exact_width, search->refinements, &at, &v1r, &v2r,
                     &search->tally);
                level[made] = *piece;
                level[made].b = at;
                level[made].v1b = v1r;
                level[made].v2b = v2r;
                made++;
                level[made] = *piece;
                level[made].a = at;
                level[made].v1a = v1r;
                level[made].v2a = v2r;
                made++;
            }
            for (m = 0; m < made; m++)
                split[m] = level[m];
            pending = made;
        }

        if (grow(&to->items, &to->capacity, used + pending))
            return -2;
        for (m = 0; m < pending; m++) {
            piece_t *piece = &split[m];
            double ya = loop_y(loop, piece->a, piece->v1a, piece->v2a);
            double yb = loop_y(loop, piece->b, piece->v1b, piece->v2b);
            if (ya > yb + FALL && piece->b - piece->a > SAME_CUT) {
                search->failed_step = n;
                return -1;
            }
            piece->bit = decide(loop, (ya + yb) / 2);
            piece->code += (count - 1 - n) * piece->bit;
            to->items[used++] = *piece;
        }
        while (used - advanced >= LANES / 2) {
            advance_pieces(loop, to->items + advanced, LANES / 2, &search->reach);
            advanced += LANES / 2;
        }
    }
    if (used > advanced)
        advance_pieces(loop, to->items + advanced, (int)(used - advanced), &search->reach);
    to->size = used;
    return 0;
}

/* steps first to count - 1 of the pieces in list, which ends holding the result */
static int steps(search_t *search, list_t *list, list_t *spare, long first)
{
    long n;
    int status;

    for (n = first; n < search->count; n++) {
        list_t swap;
        if ((status = step(search, list, spare, n)))
            return status;
        swap = *list;
        *list = *spare;
        *spare = swap;
    }
    return 0;
}

/* Returns 0, or -1 when y falls with the input (result->failed_step tells where), -2 when memory
   runs out, -3 for parameters that the model refuses. */
int et_plateaus(const loop_params_t *params, long count, double limit, double exact_width, int refinements,
                plateaus_result_t *result)
{
    loop_t loop;
    search_t search;
    list_t list = {NULL, 0, 0}, spare = {NULL, 0, 0}, all = {NULL, 0, 0};
    long i;
    int status = 0;

    result->edges = NULL;
    result->codes = NULL;
    result->size = 0;
    result->failed_step = -1;
    if (refinements < 1 || params->levels < 1 || params->levels > 2 || count < 1)
        return -3;
    loop.p = *params;
    loop.count = count;
    loop.int1.slopes = loop.int2.slopes = NULL;
    loop.int1.signed_slopes = loop.int2.signed_slopes = NULL;
    loop.int1.signed_values = loop.int2.signed_values = NULL;
    search = (search_t){&loop, count, exact_width, refinements, {0.0, 0.0, 0}, {0, 0, 0}, -1};
    if (make_swing(&loop.int1, params->knots1, params->values1, params->size1, params->sense1, params->flat1) ||
        make_swing(&loop.int2, params->knots2, params->values2, params->size2, params->sense2, params->flat2)) {
        status = -3;
        goto done;
    }

    if (grow(&list.items, &list.capacity, 16)) {
        status = -2;
        goto done;
    }
    list.size = 1;
    list.items[0].a = -limit;
    list.items[0].b = limit;
    start(&loop, &list.items[0].v1a, &list.items[0].v2a);
    start(&loop, &list.items[0].v1b, &list.items[0].v2b);
    list.items[0].code = 0;
    list.items[0].previous = -1;
    search.reach.swing2 = fabs(list.items[0].v2a);

    if ((status = steps(&search, &list, &spare, 0)))
        goto done;
    all = list;
    list = (list_t){NULL, 0, 0};

    result->edges = malloc((all.size + 1) * sizeof(double));
    result->codes = malloc(all.size * sizeof(int64_t));
    if (!result->edges || !result->codes) {
        status = -2;
        goto done;
    }
    for (i = 0; i < all.size; i++) {
        result->edges[i] = all.items[i].a;
        result->codes[i] = all.items[i].code;
    }
    result->edges[all.size] = all.items[all.size - 1].b;
    result->size = all.size;
    result->swing1 = search.reach.nan_seen ? NAN : search.reach.swing1;
    result->swing2 = search.reach.nan_seen ? NAN : search.reach.swing2;
    result->exact = search.tally.exact;
    result->interpolated = search.tally.interpolated;
    result->fallbacks = search.tally.fallbacks;

done:
    if (status == -1)
        result->failed_step = search.failed_step;
    free(list.items);
    free(spare.items);
    free(all.items);
    free(loop.int1.slopes);
    free(loop.int2.slopes);
    free(loop.int1.signed_slopes);
    free(loop.int2.signed_slopes);
    free(loop.int1.signed_values);
    free(loop.int2.signed_values);
    if (status) {
        free(result->edges);
        free(result->codes);
        result->edges = NULL;
        result->codes = NULL;
    }
    return status;
}

void et_plateaus_free(plateaus_result_t *result)
{
    free(result->edges);
    free(result->codes);
    result->edges = NULL;
    result->codes = NULL;
}
