#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <queue>
#include <vector>

#include "history.hpp"
#include "inputs.hpp"
#include "line.hpp"
#include "logic.hpp"
#include "phase_noise.hpp"
#include "ring.hpp"

namespace gauro {

// the demux stand-in: clk250 toggles this long after ph6, clk125 follows a rising clk250, and a word of
// two ring periods reaches dq and eq after ph6
constexpr double divider_delay = 50e-12;
constexpr double clk125_delay = 400e-12;
constexpr double word_delay = 150e-12;

// the ring's frequency noise steps at a quarter of a ring period, so its nyquist frequency is 1 GHz
constexpr double ring_noise_step = 0.5e-9;

struct Preset {
    bool valid = false;
    int range = 4;
    int band = 8;
    int code = 512;
    std::uint32_t integral_q8 = 512 << 8;
    int sigma = 0;
    std::array<int, 8> trims{32, 32, 32, 32, 32, 32, 32, 32};
    bool locked = false;
};

struct LinkOptions {
    TxSettings tx;
    double pole_scale = 1;
    bool aggressors = true;
    std::uint64_t aggressor_seed = 1;
    std::uint64_t noise_seed = 1;
    double ring_start_phase = 0;  // ring periods
    bool ring_starts = true;      // false: latched at power-up until an enable restart
    bool ring_settled = false;    // true: running at its code's frequency from time zero
    bool calibration_fails = false;  // slicer 2 offset at four times the trim's reach
    bool ring_noise = false;         // the corner's ring_noise.csv, seeded from noise_seed
    double ring_noise_span_s = 120e-6;  // drawn in one block, which holds a lock run and its time-out
    double por_release_s = 100e-9;
    int kick_gain = 2;
    Preset preset;
};

// the victim and both aggressors, each with its own data, phase and jitter
struct Transmitter {
    Transmitter(const TxSettings& tx, bool aggressors, std::uint64_t aggressor_seed, std::uint64_t jitter_seed);
    std::unique_ptr<Pair> victim;
    std::unique_ptr<Pair> aggressor1;
    std::unique_ptr<Pair> aggressor2;
};

struct DataSample {
    double time;
    int slicer;
    double threshold;
};

class Link {
public:
    Link(const Corner& corner, const LinkOptions& options);
    ~Link();

    void run_until(double t);

    // the ring's frequency at every setting times this ratio from now on, for drift
    void set_ring_scale(double scale);
    double ring_scale() const { return ring_scale_; }
    double ring_frequency(int range, int band, int code) const;
    // the same noise sequence in time, whenever it is on
    void set_ring_noise(bool on);
    bool ring_noise() const { return ring_.noisy(); }
    void write_register(int address, int data);
    int read_register(int address);

    double now() const { return now_; }
    const LinkOptions& options() const { return options_; }
    const Corner& corner() const { return corner_; }
    const LogicOutputs& outputs() const { return logic_.outputs(); }
    const Ring& ring() const { return ring_; }
    Line& line() { return *line_; }
    Pair& victim() { return *transmitter_.victim; }
    double threshold(int slicer) const;
    double unit_interval() const { return transmitter_.victim->unit_interval(); }
    long evaluations() const { return logic_.evaluations(); }

    // step and locked history, one entry a change
    const std::vector<Change>& steps() const { return steps_; }
    const std::vector<Change>& locks() const { return locks_; }
    const std::vector<Change>& codes() const { return codes_; }
    const std::vector<Change>& ranges() const { return ranges_; }
    const std::vector<Change>& enables() const { return enables_; }
    const std::vector<Change>& rails() const { return rails_; }

    // data samples taken while recording is on
    void record(bool on) { recording_ = on; }
    const std::vector<DataSample>& samples() const { return samples_; }
    void clear_samples() { samples_.clear(); }

    // phase of a sampling instant against the eye centre, in UI, positive late
    double sampling_phase_ui(double sample_time, double eye_delay_s);
    double last_sample_time(int slicer) const { return last_sample_time_[slicer]; }

private:
    enum class Kind { por, clk250, clk125, word };
    struct Event {
        double time;
        long order;
        Kind kind;
        int value;
        std::uint8_t dq;
        std::uint8_t eq;
        int generation;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, int value, std::uint8_t dq = 0, std::uint8_t eq = 0);
    void evaluate();
    void apply_outputs();
    void ring_edge();
    void reference_edge();
    void handle(const Event& event);
    int slicer_decision(int slicer, double sample_time);

    const Corner& corner_;
    LinkOptions options_;
    Ctle ctle_;
    Transmitter transmitter_;
    std::unique_ptr<Line> line_;
    std::array<double, 8> offsets_{};
    Ring ring_;
    std::unique_ptr<FrequencyNoise> ring_noise_;
    Logic logic_;
    LogicInputs inputs_;
    Random noise_;

    double now_ = 0;
    double next_reference_ = 4e-9;
    long order_ = 0;
    int generation_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    // applied state of the logic's outputs
    int range_ = -1;
    int band_ = -1;
    int code_ = -1;
    bool ring_enabled_ = false;
    bool latched_ = false;
    bool started_ = false;
    bool dividers_released_ = false;
    bool clk250_ = false;
    bool clk125_ = false;
    std::uint64_t trim_word_ = ~0ULL;
    std::array<int, 8> trims_{32, 32, 32, 32, 32, 32, 32, 32};

    // demux
    std::uint8_t period_data_ = 0;
    std::uint8_t period_edge_ = 0;
    std::deque<std::pair<std::uint8_t, std::uint8_t>> periods_;

    std::deque<std::pair<int, int>> writes_;
    bool write_pending_ = false;

    std::vector<Change> steps_;
    std::vector<Change> locks_;
    std::vector<Change> codes_;
    std::vector<Change> ranges_;
    std::vector<Change> enables_;
    std::vector<Change> rails_;
    double ring_scale_ = 1;
    bool recording_ = false;
    std::vector<DataSample> samples_;
    std::array<double, 8> last_sample_time_{};
    long next_edge_ = 1;
};

Ctle ctle_of(const Blocks& blocks);

}
