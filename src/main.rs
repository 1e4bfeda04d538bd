fn main() {
    std::process::exit(yamuk::cli::run(std::env::args().skip(1).collect()));
}
