#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace gauro {

namespace {
constexpr double reference_half_period = 4e-9;
constexpr int trim_reach_codes = 32;
}

Ctle ctle_of(const Blocks& blocks)
{
    return {blocks.ctle_a0, blocks.ctle_fz_hz, blocks.ctle_fp1_hz, blocks.ctle_fp2_hz};
}

Transmitter::Transmitter(const TxSettings& tx, bool aggressors, std::uint64_t aggressor_seed,
                         std::uint64_t jitter_seed)
{
    victim = std::make_unique<Pair>(tx, tx.pattern, 0, 0.0, jitter_seed * 104729 + 3);
    if (!aggressors)
        return;
    Random draw(aggressor_seed);
    for (auto* aggressor : {&aggressor1, &aggressor2}) {
        const auto state = static_cast<std::uint32_t>(1 + draw.integer() % 32767);
        const double phase = draw.uniform();
        *aggressor = std::make_unique<Pair>(tx, 15, state, phase, draw.integer());
    }
}

Link::Link(const Corner& corner, const LinkOptions& options)
    : corner_(corner), options_(options), ctle_(ctle_of(corner.blocks).with_poles_scaled(options.pole_scale)),
      transmitter_(options.tx, options.aggressors, options.aggressor_seed, options.noise_seed),
      ring_(corner.blocks.ring_settle_s, options.ring_start_phase), noise_(options.noise_seed * 7919 + 17)
{
    line_ = std::make_unique<Line>(corner.responses, ctle_, transmitter_.victim.get(),
                                   transmitter_.aggressor1.get(), transmitter_.aggressor2.get());

    offsets_ = corner.slicer_offsets;
    if (options.calibration_fails)
        offsets_[2] = 4 * trim_reach_codes * corner.blocks.trim_lsb_v;
    latched_ = !options.ring_starts;

    // a bring-up leaves every preset input at zero
    const Preset& preset = options.preset;
    if (preset.valid) {
        inputs_.preset_valid = true;
        inputs_.preset_range = preset.range;
        inputs_.preset_band = preset.band;
        inputs_.preset_code = preset.code;
        inputs_.preset_integral = preset.integral_q8;
        inputs_.preset_sigma = preset.sigma;
        for (int k = 0; k < 8; ++k)
            inputs_.preset_trim |= std::uint64_t(preset.trims[k] & 63) << (6 * k);
        inputs_.preset_locked = preset.locked;
    }
    inputs_.kick_gain = options.kick_gain;
    if (options.ring_noise)
        set_ring_noise(true);

    // por_n falls at time zero, so that every asynchronous reset sees its edge
    inputs_.por_n = true;
    logic_.eval(inputs_, 0);
    inputs_.por_n = false;
    evaluate();
    schedule(options.por_release_s, Kind::por, 1);
}

Link::~Link() = default;

double Link::ring_frequency(int range, int band, int code) const
{
    return corner_.frequency(range, band, code) * ring_scale_;
}

void Link::set_ring_noise(bool on)
{
    if (on && !ring_noise_)
        ring_noise_ = std::make_unique<FrequencyNoise>(corner_.ring_noise, ring_noise_step,
                                                       options_.ring_noise_span_s, options_.noise_seed * 6151 + 29);
    ring_.set_noise(now_, on ? ring_noise_.get() : nullptr);
}

void Link::set_ring_scale(double scale)
{
    ring_scale_ = scale;
    if (range_ >= 0)
        ring_.set_target(now_, ring_frequency(range_, band_, code_));
}

double Link::threshold(int slicer) const
{
    return offsets_[slicer] + (trims_[slicer] - 32) * corner_.blocks.trim_lsb_v;
}

void Link::schedule(double time, Kind kind, int value, std::uint8_t dq, std::uint8_t eq)
{
    events_.push({time, order_++, kind, value, dq, eq, generation_});
}

// outputs that reach the clocks go straight back in, so evaluate until they settle
void Link::evaluate()
{
    for (int pass = 0; pass < 4; ++pass) {
        const bool clk250 = inputs_.clk250;
        const bool clk125 = inputs_.clk125;
        logic_.eval(inputs_, now_);
        apply_outputs();
        if (clk250 == inputs_.clk250 && clk125 == inputs_.clk125)
            return;
    }
}

void Link::apply_outputs()
{
    const LogicOutputs& out = logic_.outputs();

    if (steps_.empty() || steps_.back().value != out.step)
        steps_.push_back({now_, out.step});
    if (locks_.empty() || locks_.back().value != int(out.locked))
        locks_.push_back({now_, int(out.locked)});
    if (enables_.empty() || enables_.back().value != int(out.ring_en))
        enables_.push_back({now_, int(out.ring_en)});
    if (rails_.empty() || rails_.back().value != int(out.rail))
        rails_.push_back({now_, int(out.rail)});

    if (out.range != range_ || out.band != band_ || out.code != code_) {
        if (out.range != range_)
            ranges_.push_back({now_, out.range});
        if (out.band != band_ || out.code != code_)
            codes_.push_back({now_, out.band * 1024 + out.code});
        range_ = out.range;
        band_ = out.band;
        code_ = out.code;
        ring_.set_target(now_, ring_frequency(range_, band_, code_));
    }

    if (out.trim != trim_word_) {
        trim_word_ = out.trim;
        for (int k = 0; k < 8; ++k)
            trims_[k] = int((trim_word_ >> (6 * k)) & 63);
    }

    // a ring enabled without the kick held stays latched, as the noiseless circuit does, but not
    // before por_n is released, because a zero-initialised reset tree has no edge to act on
    if (out.ring_en && !ring_enabled_ && !out.kick && inputs_.por_n)
        latched_ = true;
    if (!out.ring_en && ring_enabled_) {
        ring_.stop(now_);
        latched_ = false;
    }
    ring_enabled_ = out.ring_en;
    if (ring_enabled_ && !latched_ && !ring_.running()) {
        ring_.start(now_, options_.ring_settled && !started_);
        started_ = true;
        next_edge_ = static_cast<long>(std::floor(ring_.phase() * 8)) + 1;
    }

    dividers_released_ = out.rstn;
    if (!out.rstn && (clk250_ || clk125_ || inputs_.clk250 || inputs_.clk125)) {
        clk250_ = clk125_ = false;
        inputs_.clk250 = inputs_.clk125 = false;
        ++generation_;
    }
}

int Link::slicer_decision(int slicer, double sample_time)
{
    const double input = logic_.outputs().cal ? 0.0 : line_->voltage(sample_time, true);
    const double noise = corner_.blocks.slicer_noise_v_rms * noise_.normal();
    last_sample_time_[slicer] = sample_time;
    if (recording_ && slicer < 4)
        samples_.push_back({sample_time, slicer, threshold(slicer)});
    return input + noise > threshold(slicer) ? 1 : 0;
}

// ph0 to ph7 clock d0 e0 d1 e1 d2 e2 d3 e3, and ph6 clocks the dividers
void Link::ring_edge()
{
    const long edge = next_edge_++;
    ring_.set_phase(edge / 8.0);
    const int phase = int(((edge % 8) + 8) % 8);
    const int lane = phase / 2;
    const bool data = phase % 2 == 0;
    const int bit = slicer_decision(data ? lane : 4 + lane, now_ + corner_.blocks.decision_delay_s);
    if (data)
        period_data_ = std::uint8_t((period_data_ & ~(1 << lane)) | (bit << lane));
    else
        period_edge_ = std::uint8_t((period_edge_ & ~(1 << lane)) | (bit << lane));

    if (phase == 7) {
        periods_.emplace_back(period_data_, period_edge_);
        if (periods_.size() > 4)
            periods_.pop_front();
    }

    if (phase == 6 && dividers_released_) {
        clk250_ = !clk250_;
        schedule(now_ + divider_delay, Kind::clk250, clk250_);
        if (clk250_) {
            clk125_ = !clk125_;
            schedule(now_ + clk125_delay, Kind::clk125, clk125_);
        } else if (periods_.size() >= 2) {
            const auto& older = periods_[periods_.size() - 2];
            const auto& newer = periods_.back();
            schedule(now_ + word_delay, Kind::word, 0, std::uint8_t(older.first | (newer.first << 4)),
                     std::uint8_t(older.second | (newer.second << 4)));
        }
    }
}

// register writes are presented from a falling edge to the next one
void Link::reference_edge()
{
    inputs_.clk_ref = !inputs_.clk_ref;
    if (!inputs_.clk_ref) {
        if (write_pending_) {
            inputs_.reg_write = false;
            write_pending_ = false;
        }
        if (!writes_.empty()) {
            inputs_.reg_write = true;
            inputs_.reg_addr = writes_.front().first;
            inputs_.reg_wdata = std::uint16_t(writes_.front().second);
            writes_.pop_front();
            write_pending_ = true;
        }
    }
    evaluate();
}

void Link::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::por:
        inputs_.por_n = event.value;
        break;
    case Kind::clk250:
        if (event.generation != generation_)
            return;
        inputs_.clk250 = event.value;
        break;
    case Kind::clk125:
        if (event.generation != generation_)
            return;
        inputs_.clk125 = event.value;
        break;
    case Kind::word:
        inputs_.dq = event.dq;
        inputs_.eq = event.eq;
        break;
    }
    evaluate();
}

void Link::run_until(double end)
{
    constexpr double never = std::numeric_limits<double>::infinity();
    for (;;) {
        const double ring_time = ring_.running() ? ring_.time_of_phase(next_edge_ / 8.0) : never;
        const double event_time = events_.empty() ? never : events_.top().time;
        const double time = std::min({ring_time, event_time, next_reference_});
        if (time > end) {
            ring_.advance(end);
            now_ = end;
            return;
        }
        ring_.advance(time);
        now_ = time;
        if (event_time == time) {
            const Event event = events_.top();
            events_.pop();
            handle(event);
        } else if (next_reference_ == time) {
            next_reference_ += reference_half_period;
            reference_edge();
        } else {
            ring_edge();
        }
    }
}

void Link::write_register(int address, int data)
{
    writes_.emplace_back(address, data);
}

int Link::read_register(int address)
{
    inputs_.reg_addr = address;
    evaluate();
    return logic_.outputs().reg_rdata;
}

double Link::sampling_phase_ui(double sample_time, double eye_delay_s)
{
    const Pair& victim = *transmitter_.victim;
    const double ui = victim.unit_interval();
    const double arrival = sample_time - eye_delay_s;
    const double position = (arrival - victim.sinusoidal_shift(arrival)) / ui - victim.phase_ui();
    return position - std::round(position);
}

}
